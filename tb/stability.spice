stability: loop gain of both OTAs in every switch configuration that the sequencer decodes, differential and common mode
* the bench breaks the loops inside ota_fc, so it names the cell file itself
.include $ROOT/cells/ota_fc.spice
.include $ROOT/tb/stability_lines.spice

* each loop is broken at the amplifier's outputs, between the cascodes and the cmfb, the core and the
* loads, by a series source and a current source into the load side (voltage and current injection);
* differential and common mode are injected apart, one amplifier at a time, and arrcyc.margins
* combines the two injections
* operating point: each summing node is held by 1 Mohm from a servo on the differential output, and
* each cmfb control node by 10 Mohm from a servo of 1 V/V on the output common mode about the
* replica's level; both fall below 1 % of the loop above 5 mhz, where the loops cross unity

* supplies, references and bias as the converter's bench feeds them
vdd vdda 0 {vdd}
vss vssa 0 0
vrp refp_s 0 1.1
rrp refp_s vrefp 100
crp vrefp 0 10n
vrn refn_s 0 0.7
rrn refn_s vrefn 100
crn vrefn 0 10n
vcmsrc cm_s 0 0.9
rcm cm_s vcm 100
ccm vcm 0 10n
iib 0 ibias 10u
vpd pd 0 0
vpdb pd_b 0 {vdd}
vpre pre 0 0
vpreb pre_b 0 {vdd}
xbias vdda vssa vrefp vrefn ibias pd ib_x2 ib_sh vicm vth_hi vth_lo bias

* input at mid-scale through the bench's 1 kohm
vinsrc in_s 0 0.9
rinp in_s vinp 1k
rinn in_s vinn 1k

* switch lines of the phase chosen by case
vcase case 0 dc 1
xlines vdda vssa case pre_unused s_cea s_ceai s_cebi s_cex s_cs_c s_cs_c_b s_cs_o s_cs_o_b s_cs_x
+ s_cs_x_b s_csg s_csi s_ds_c s_ds_c_b s_ds_o s_ds_o_b s_ds_x s_ds_x_b s_dsg s_dsi s_osh s_osh_b
+ s_rst stb_unused x_cea x_ceai x_cebi x_cera x_cerai x_cerbi x_cerx x_cex x_cr_c x_cr_c_b x_cr_h
+ x_cr_h_b x_cr_l x_cr_l_b x_crg x_cri x_cx_c x_cx_c_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_s
+ x_cx_s_b x_cxg x_cxi x_cz_c x_cz_c_b x_cz_o x_cz_o_b x_czg x_czi x_d1_c x_d1_c_b x_d2_c x_d2_c_b
+ x_df_c x_df_c_b x_df_o x_df_o_b x_dfg x_dfi x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_dx_c x_dx_c_b x_dxg
+ x_dxi x_in x_in_b x_osh x_osh_b x_rst stability_lines

* cmfb refresh: the refresh capacitors on the outputs (refresh 0) or charging off them (refresh 1)
vrefresh refresh 0 dc 0
bcma cma 0 v = {vdd}*v(refresh)
bcmab cma_b 0 v = {vdd}*(1-v(refresh))
bcmb cmb 0 v = {vdd}*(1-v(refresh))
bcmbb cmb_b 0 v = {vdd}*v(refresh)

* x2 block
xx2core vdda vssa vinp vinn sop son xgp xgn xop xon vrefp vrefn vcm vicm x_rst x_cxg x_cxi x_crg
+ x_cri x_czg x_czi x_cea x_ceai x_cex x_cebi x_cera x_cerai x_cerx x_cerbi x_dfg x_dfi x_dxg x_dxi
+ x_cx_s x_cx_s_b x_cx_n x_cx_n_b x_cx_o x_cx_o_b x_cx_c x_cx_c_b x_in x_in_b x_cr_c x_cr_c_b
+ x_cr_h x_cr_h_b x_cr_l x_cr_l_b x_cz_o x_cz_o_b x_cz_c x_cz_c_b x_df_o x_df_o_b x_df_c x_df_c_b
+ x_dx_c x_dx_c_b x_dr_h x_dr_h_b x_dr_l x_dr_l_b x_d1_c x_d1_c_b x_d2_c x_d2_c_b x_osh x_osh_b
+ x2_core
xx2amp vdda vssa xgn xgp xop_a xon_a ib_x2 pd pd_b xctl xctlref ota_fc_amp
xx2cmfb vdda vssa xop xon vcm xctlref xctl pd pre pre_b cmb cmb_b cma cma_b ota_fc_cmfb
vzxp xop xop_a dc 0 ac 0
vzxn xon xon_a dc 0 ac 0
izxp 0 xop dc 0 ac 0
izxn 0 xon dc 0 ac 0
bxdp xdp 0 v = v(vicm) + 0.5*(v(xop)-v(xon))
bxdn xdn 0 v = v(vicm) - 0.5*(v(xop)-v(xon))
rxdp xgp xdp 1meg
rxdn xgn xdn 1meg
bxcm xsrv 0 v = v(xctlref)+0.4*tanh(2.5*((v(xop)+v(xon))/2-v(vcm)))
rxcm xsrv xctl 10meg

* s&h
xshcore vdda vssa xop xon sgp sgn sop son vcm vicm s_rst s_csg s_csi s_dsg s_dsi s_cea s_ceai s_cex
+ s_cebi s_cs_x s_cs_x_b s_cs_o s_cs_o_b s_cs_c s_cs_c_b s_ds_x s_ds_x_b s_ds_o s_ds_o_b s_ds_c
+ s_ds_c_b s_osh s_osh_b sh_core
xshamp vdda vssa sgn sgp sop_a son_a ib_sh pd pd_b sctl sctlref ota_fc_amp
xshcmfb vdda vssa sop son vcm sctlref sctl pd pre pre_b cmb cmb_b cma cma_b ota_fc_cmfb
vzsp sop sop_a dc 0 ac 0
vzsn son son_a dc 0 ac 0
izsp 0 sop dc 0 ac 0
izsn 0 son dc 0 ac 0
bsdp sdp 0 v = v(vicm) + 0.5*(v(sop)-v(son))
bsdn sdn 0 v = v(vicm) - 0.5*(v(sop)-v(son))
rsdp sgp sdp 1meg
rsdn sgn sdn 1meg
bscm ssrv 0 v = v(sctlref)+0.4*tanh(2.5*((v(sop)+v(son))/2-v(vcm)))
rscm ssrv sctl 10meg

* loads: wires and both comparators, held in reset
cw_xop xop vssa 30f $ wire load estimate, x2 output to s&h and comparators
cw_xon xon vssa 30f $ wire load estimate
cw_sop sop vssa 30f $ wire load estimate, s&h output back to x2
cw_son son vssa 30f $ wire load estimate
xhigh vdda vssa xop xon vth_hi vth_lo 0 pd dh dh_b cmp_sa
xlow vdda vssa xop xon vth_lo vth_hi 0 pd dl dl_b cmp_sa

* a shunt of 1 Tohm at every node keeps the floating plates defined
.options rshunt=1e12

.control
set num_threads=1
* operating point: no gmin steps, and where source stepping fails a transient of 200 us, long
* enough for the servos
optran 1 0 1 1u 200u 0
set wr_singlescale
set wr_vecnames
foreach case 1 2 3 4 5 6 7 8 11 12 13 14 15 16 17 18
  alter vcase dc = $case

  * differential loops only where the amplifier has feedback: x2 in t1, t3, p1, p2 and p4, s&h in
  * t2, p1, p2 and p3 (arrcyc.margins holds the same list and refuses a missing record)
  let phase = $case - 10*floor($case/10)
  let fbx = (phase eq 2) + (phase eq 4) + (phase eq 5) + (phase eq 6) + (phase eq 8)
  let fbs = (phase eq 3) + (phase eq 5) + (phase eq 6) + (phase eq 7)
  set fbx = $&fbx
  set fbs = $&fbs
  foreach refresh 0 1
    alter vrefresh dc = $refresh

    * operating point, for its check in arrcyc.margins
    op
    let xcm = (v(xop) + v(xon))/2 - v(vcm)
    let scm = (v(sop) + v(son))/2 - v(vcm)
    let xdiff = v(xop) - v(xon)
    let sdiff = v(sop) - v(son)
    let xnode = (v(xgp) + v(xgn))/2 - v(vicm)
    let snode = (v(sgp) + v(sgn))/2 - v(vicm)
    echo "$&xcm $&scm $&xdiff $&sdiff $&xnode $&snode" > op_{$case}_{$refresh}.txt
    destroy all
    foreach amplifier 0 1
      if $amplifier = 0
        set ota = x
        set feedback = $fbx
      else
        set ota = s
        set feedback = $fbs
      end

      * mode 0 is differential, 1 common mode: side n is driven opposite or alike
      foreach mode 0 1
        let go = $mode + $feedback
        if go > 0
          let sign = 2*$mode - 1
          let back = 180*(1 - $mode)
          if $mode = 0
            set name = diff
          else
            set name = cm
          end

          * voltage injection
          alter @vz{$ota}p[acmag] = 0.5
          alter @vz{$ota}n[acmag] = 0.5
          alter @vz{$ota}n[acphase] = $&back
          ac dec 40 10k 10g
          let va = v({$ota}op_a) + sign*v({$ota}on_a)
          let vb = v({$ota}op) + sign*v({$ota}on)
          wrdata loop_{$ota}_{$case}_{$refresh}_{$name}_v.dat va vb
          alter @vz{$ota}p[acmag] = 0
          alter @vz{$ota}n[acmag] = 0

          * current injection into the load side
          alter @iz{$ota}p[acmag] = 0.5
          alter @iz{$ota}n[acmag] = 0.5
          alter @iz{$ota}n[acphase] = $&back
          ac dec 40 10k 10g
          let iab = -(i(vz{$ota}p) + sign*i(vz{$ota}n))
          let iload = 1 + iab
          wrdata loop_{$ota}_{$case}_{$refresh}_{$name}_i.dat iab iload
          alter @iz{$ota}p[acmag] = 0
          alter @iz{$ota}n[acmag] = 0
          destroy all
        end
      end
    end
  end
end
echo "runs = 1"
.endc
.end
