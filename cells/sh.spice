.subckt sh vdda vssa xop xon op on vcm vicm ib pd s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex
+ s_cebi s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c
+ s_ds_c_b s_osh s_osh_b pre pre_b cma cma_b cmb cmb_b

xcore vdda vssa xop xon gp gn op on vcm vicm s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex s_cebi
+ s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c s_ds_c_b
+ s_osh s_osh_b sh_core
* refresh on the clock-low phase swapped to clock high: the refresh capacitors then leave the
* outputs at mid-phase, not just before the summing side opens and the output is sampled
xota vdda vssa gn gp op on vcm ib pd pre pre_b cmb cmb_b cma cma_b ota_fc
.ends
