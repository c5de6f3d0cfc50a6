* every amplifier dc path is a silent resistor (noisy=0), so that it adds no noise: 1 gohm from each
* summing node to vicm, 1 gohm across each amplifier and 100 mohm from a servo to each cmfb control node
* the probes h_* sum the charge that a configuration leaves on its capacitors and drive nothing
* reference steps are left at d = 0, so cr and the dummies sit on vcm
* a predictive sample and its correction see the same amplifier noise: what is slow against the time T
* between them cancels as the offset does, and what is fast adds twice, a weight of |1 - exp(-j w T)|^2 on
* the pair; each configuration is integrated from w T = 1 for the longest T (600 ns, p1 to p4), 265 khz,
* which keeps the white part whole and drops the flicker that the correction takes back

* supplies, references, lines
vdd vdda 0 {vdd}
vss vssa 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vrp vrefp_s 0 dc 1.1 ac 1 $ input source of every noise analysis
rrp vrefp_s vrefp 100
crp vrefp 0 10n
vrn vrefn_s 0 0.7
rrn vrefn_s vrefn 100
crn vrefn 0 10n
vcm vcm_s 0 0.9
rcm vcm_s vcm 100
ccm vcm 0 10n

* input at mid-scale through the bench's 1 kohm
vip vinp_s 0 0.9
rip vinp_s vinp_t0 1k
vin vinn_s 0 0.9
rin vinn_s vinn_t0 1k

* t0, cr and cd1 track vin through the source and x_in; the precharged ota only holds the dc
ib_t0 vdda ibias_t0 10u
xb_t0 vdda vssa vrefp vrefn ibias_t0 lo ibx_t0 ibs_t0 vicm_t0 vth_hi_t0 vth_lo_t0 bias
xx_t0 vdda vssa vinp_t0 vinn_t0 vcm vcm gp_t0 gn_t0 op_t0 on_t0 vrefp vrefn vcm vicm_t0 hi lo hi lo
+ hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo hi lo lo hi lo hi lo hi lo hi
+ hi lo lo hi hi lo hi lo lo hi lo hi lo hi hi lo hi lo x2_core
xo_t0 vdda vssa gn_t0 gp_t0 op_t0 on_t0 vcm ibx_t0 lo hi lo hi lo lo hi ota_fc
rd_t0 vdda ibs_t0 100k
eh_t01 h_t01 0 xx_t0.crp_t xx_t0.crp_b 1
eh_t02 h_t0 h_t01 xx_t0.crn_b xx_t0.crn_t 1

* t1, dry run of the t3 transfer, cex and cer take ue1 across the inputs
ib_t1 vdda ibias_t1 10u
xb_t1 vdda vssa vrefp vrefn ibias_t1 lo ibx_t1 ibs_t1 vicm_t1 vth_hi_t1 vth_lo_t1 bias
xx_t1 vdda vssa vcm vcm sop_t1 son_t1 gp_t1 gn_t1 op_t1 on_t1 vrefp vrefn vcm vicm_t1 lo lo hi lo lo
+ lo hi hi lo hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi hi
+ lo hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi x2_core
rg_t1p gp_t1 vicm_t1 1g noisy=0
rg_t1n gn_t1 vicm_t1 1g noisy=0
rf_t1p op_t1 gp_t1 1g noisy=0
rf_t1n on_t1 gn_t1 1g noisy=0
xa_t1 vdda vssa gn_t1 gp_t1 op_t1 on_t1 ibx_t1 lo hi ctl_t1 vbn_t1 ota_fc_amp
xm_t1 vdda vssa op_t1 on_t1 vcm vbn_t1 ctl_t1 lo lo hi lo hi hi lo ota_fc_cmfb
esx_t1 srvx_t1 0 value={0.2+0.8*(1+tanh(20*((v(op_t1)+v(on_t1))/2-0.9)))/2}
rsx_t1 srvx_t1 ctl_t1 1e8 noisy=0
xs_t1 vdda vssa op_t1 on_t1 sgp_t1 sgn_t1 sop_t1 son_t1 vcm vicm_t1 hi lo hi lo hi lo lo lo hi lo hi
+ lo hi hi lo hi lo lo hi lo hi hi lo sh_core
xso_t1 vdda vssa sgn_t1 sgp_t1 sop_t1 son_t1 vcm ibs_t1 lo hi lo hi lo lo hi ota_fc
eh_t11 h_t11 0 xx_t1.cexp_a xx_t1.cexp_b 2
eh_t12 h_t12 h_t11 xx_t1.cexn_b xx_t1.cexn_a 2
eh_t13 h_t13 h_t12 xx_t1.cerp_a xx_t1.cerp_b 1.3333
eh_t14 h_t1 h_t13 xx_t1.cern_b xx_t1.cern_a 1.3333

* p3 (and t2), node and cx reset, ota outputs shorted
icp_p3 gn_p3 gp_p3 dc 0 ac 1 $ ac probe of the node capacitance, open at dc and silent
ib_p3 vdda ibias_p3 10u
xb_p3 vdda vssa vrefp vrefn ibias_p3 lo ibx_p3 ibs_p3 vicm_p3 vth_hi_p3 vth_lo_p3 bias
xx_p3 vdda vssa vcm vcm vcm vcm gp_p3 gn_p3 op_p3 on_p3 vrefp vrefn vcm vicm_p3 hi lo hi lo hi lo lo
+ lo lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo lo hi hi lo lo hi lo hi lo hi lo hi lo
+ hi hi lo hi lo lo hi lo hi hi lo hi lo hi lo x2_core
xo_p3 vdda vssa gn_p3 gp_p3 op_p3 on_p3 vcm ibx_p3 lo hi lo hi lo lo hi ota_fc
rd_p3 vdda ibs_p3 100k
eh_p31 h_p31 0 xx_p3.cxp_t xx_p3.cxp_b 1
eh_p32 h_p32 h_p31 xx_p3.cxn_b xx_p3.cxn_t 1
eh_p33 h_p3 h_p32 gp_p3 gn_p3 0.7

* t3, cr to cx with cex and cer, the s&h samples the x2 output on cs, cf holds it for p1 as a load
icp_t3 sgn_t3 sgp_t3 dc 0 ac 1 $ ac probe of the node capacitance, open at dc and silent
ib_t3 vdda ibias_t3 10u
xb_t3 vdda vssa vrefp vrefn ibias_t3 lo ibx_t3 ibs_t3 vicm_t3 vth_hi_t3 vth_lo_t3 bias
xx_t3 vdda vssa vcm vcm sop_t3 son_t3 gp_t3 gn_t3 op_t3 on_t3 vrefp vrefn vcm vicm_t3 lo hi lo hi lo
+ lo hi hi lo lo hi hi lo lo hi lo hi lo hi lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi
+ lo hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi x2_core
rg_t3p gp_t3 vicm_t3 1g noisy=0
rg_t3n gn_t3 vicm_t3 1g noisy=0
rf_t3p op_t3 gp_t3 1g noisy=0
rf_t3n on_t3 gn_t3 1g noisy=0
xa_t3 vdda vssa gn_t3 gp_t3 op_t3 on_t3 ibx_t3 lo hi ctl_t3 vbn_t3 ota_fc_amp
xm_t3 vdda vssa op_t3 on_t3 vcm vbn_t3 ctl_t3 lo lo hi lo hi hi lo ota_fc_cmfb
esx_t3 srvx_t3 0 value={0.2+0.8*(1+tanh(20*((v(op_t3)+v(on_t3))/2-0.9)))/2}
rsx_t3 srvx_t3 ctl_t3 1e8 noisy=0
xs_t3 vdda vssa op_t3 on_t3 sgp_t3 sgn_t3 sop_t3 son_t3 vcm vicm_t3 hi lo hi lo hi lo lo lo hi hi lo
+ lo hi lo hi lo hi lo hi hi lo hi lo sh_core
xso_t3 vdda vssa sgn_t3 sgp_t3 sop_t3 son_t3 vcm ibs_t3 lo hi lo hi lo lo hi ota_fc
eh_t31 h_t31 0 xs_t3.csp_t xs_t3.csp_b 1
eh_t32 h_t32 h_t31 xs_t3.csn_b xs_t3.csn_t 1
eh_t33 h_t3 h_t32 sgp_t3 sgn_t3 0.7

* p4, cx in feedback with cz and cex, the s&h samples the x2 output on cs, cf holds it for p1 as a load
ib_p4 vdda ibias_p4 10u
xb_p4 vdda vssa vrefp vrefn ibias_p4 lo ibx_p4 ibs_p4 vicm_p4 vth_hi_p4 vth_lo_p4 bias
xx_p4 vdda vssa vcm vcm sop_p4 son_p4 gp_p4 gn_p4 op_p4 on_p4 vrefp vrefn vcm vicm_p4 lo hi lo lo hi
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo lo hi lo hi hi lo lo hi lo hi lo hi hi
+ lo hi lo lo hi hi lo lo hi lo hi hi lo hi lo lo hi x2_core
rg_p4p gp_p4 vicm_p4 1g noisy=0
rg_p4n gn_p4 vicm_p4 1g noisy=0
rf_p4p op_p4 gp_p4 1g noisy=0
rf_p4n on_p4 gn_p4 1g noisy=0
xa_p4 vdda vssa gn_p4 gp_p4 op_p4 on_p4 ibx_p4 lo hi ctl_p4 vbn_p4 ota_fc_amp
xm_p4 vdda vssa op_p4 on_p4 vcm vbn_p4 ctl_p4 lo lo hi lo hi hi lo ota_fc_cmfb
esx_p4 srvx_p4 0 value={0.2+0.8*(1+tanh(20*((v(op_p4)+v(on_p4))/2-0.9)))/2}
rsx_p4 srvx_p4 ctl_p4 1e8 noisy=0
xs_p4 vdda vssa op_p4 on_p4 sgp_p4 sgn_p4 sop_p4 son_p4 vcm vicm_p4 hi lo hi lo hi lo lo lo hi hi lo
+ lo hi lo hi lo hi lo hi hi lo hi lo sh_core
xso_p4 vdda vssa sgn_p4 sgp_p4 sop_p4 son_p4 vcm ibs_p4 lo hi lo hi lo lo hi ota_fc
eh_p41 h_p41 0 xs_p4.csp_t xs_p4.csp_b 1
eh_p42 h_p42 h_p41 xs_p4.csn_b xs_p4.csn_t 1
eh_p43 h_p4 h_p42 sgp_p4 sgn_p4 0.7

* p1, cx samples the s&h output in hold, cz, cex and cer take ue1 in the dry run of p2
ib_p1 vdda ibias_p1 10u
xb_p1 vdda vssa vrefp vrefn ibias_p1 lo ibx_p1 ibs_p1 vicm_p1 vth_hi_p1 vth_lo_p1 bias
xx_p1 vdda vssa vcm vcm sop_p1 son_p1 gp_p1 gn_p1 op_p1 on_p1 vrefp vrefn vcm vicm_p1 lo lo hi lo hi
+ hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi hi
+ lo hi lo lo hi lo hi lo hi lo hi hi lo hi lo lo hi x2_core
rg_p1p gp_p1 vicm_p1 1g noisy=0
rg_p1n gn_p1 vicm_p1 1g noisy=0
rf_p1p op_p1 gp_p1 1g noisy=0
rf_p1n on_p1 gn_p1 1g noisy=0
xa_p1 vdda vssa gn_p1 gp_p1 op_p1 on_p1 ibx_p1 lo hi ctl_p1 vbn_p1 ota_fc_amp
xm_p1 vdda vssa op_p1 on_p1 vcm vbn_p1 ctl_p1 lo lo hi lo hi hi lo ota_fc_cmfb
esx_p1 srvx_p1 0 value={0.2+0.8*(1+tanh(20*((v(op_p1)+v(on_p1))/2-0.9)))/2}
rsx_p1 srvx_p1 ctl_p1 1e8 noisy=0
xs_p1 vdda vssa op_p1 on_p1 sgp_p1 sgn_p1 sop_p1 son_p1 vcm vicm_p1 lo hi lo lo hi hi lo lo hi lo hi
+ hi lo lo hi lo hi lo hi hi lo lo hi sh_core
rsg_p1p sgp_p1 vicm_p1 1g noisy=0
rsg_p1n sgn_p1 vicm_p1 1g noisy=0
rsf_p1p sop_p1 sgp_p1 1g noisy=0
rsf_p1n son_p1 sgn_p1 1g noisy=0
xsa_p1 vdda vssa sgn_p1 sgp_p1 sop_p1 son_p1 ibs_p1 lo hi sctl_p1 svbn_p1 ota_fc_amp
xsm_p1 vdda vssa sop_p1 son_p1 vcm svbn_p1 sctl_p1 lo lo hi lo hi hi lo ota_fc_cmfb
ess_p1 srvs_p1 0 value={0.2+0.8*(1+tanh(20*((v(sop_p1)+v(son_p1))/2-0.9)))/2}
rss_p1 srvs_p1 sctl_p1 1e8 noisy=0
eh_p11 h_p11 0 xx_p1.cxp_t xx_p1.cxp_b 1
eh_p12 h_p12 h_p11 xx_p1.cxn_b xx_p1.cxn_t 1
eh_p13 h_p13 h_p12 xx_p1.czp_t xx_p1.czp_b 1
eh_p14 h_p14 h_p13 xx_p1.czn_b xx_p1.czn_t 1
eh_p15 h_p15 h_p14 xx_p1.crp_t xx_p1.crp_b 1
eh_p16 h_p16 h_p15 xx_p1.crn_b xx_p1.crn_t 1
eh_p17 h_p17 h_p16 xx_p1.cexp_a xx_p1.cexp_b 2
eh_p18 h_p18 h_p17 xx_p1.cexn_b xx_p1.cexn_a 2
eh_p19 h_p19 h_p18 xx_p1.cerp_a xx_p1.cerp_b 1.3333
eh_p1a h_p1a h_p19 xx_p1.cern_b xx_p1.cern_a 1.3333
eh_p1b h_p1 h_p1a gp_p1 gn_p1 0.7

* p2, cx and cr into cz, cer returns its charge, the s&h in hold, csd on the x2 output
ib_p2 vdda ibias_p2 10u
xb_p2 vdda vssa vrefp vrefn ibias_p2 lo ibx_p2 ibs_p2 vicm_p2 vth_hi_p2 vth_lo_p2 bias
xx_p2 vdda vssa vcm vcm sop_p2 son_p2 gp_p2 gn_p2 op_p2 on_p2 vrefp vrefn vcm vicm_p2 lo hi lo hi lo
+ hi lo lo lo lo hi hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo lo
+ hi lo hi hi lo hi lo lo hi lo hi hi lo hi lo lo hi x2_core
rg_p2p gp_p2 vicm_p2 1g noisy=0
rg_p2n gn_p2 vicm_p2 1g noisy=0
rf_p2p op_p2 gp_p2 1g noisy=0
rf_p2n on_p2 gn_p2 1g noisy=0
xa_p2 vdda vssa gn_p2 gp_p2 op_p2 on_p2 ibx_p2 lo hi ctl_p2 vbn_p2 ota_fc_amp
xm_p2 vdda vssa op_p2 on_p2 vcm vbn_p2 ctl_p2 lo lo hi lo hi hi lo ota_fc_cmfb
esx_p2 srvx_p2 0 value={0.2+0.8*(1+tanh(20*((v(op_p2)+v(on_p2))/2-0.9)))/2}
rsx_p2 srvx_p2 ctl_p2 1e8 noisy=0
xs_p2 vdda vssa op_p2 on_p2 sgp_p2 sgn_p2 sop_p2 son_p2 vcm vicm_p2 lo hi lo lo hi hi lo lo hi lo hi
+ hi lo lo hi hi lo lo hi lo hi lo hi sh_core
rsg_p2p sgp_p2 vicm_p2 1g noisy=0
rsg_p2n sgn_p2 vicm_p2 1g noisy=0
rsf_p2p sop_p2 sgp_p2 1g noisy=0
rsf_p2n son_p2 sgn_p2 1g noisy=0
xsa_p2 vdda vssa sgn_p2 sgp_p2 sop_p2 son_p2 ibs_p2 lo hi sctl_p2 svbn_p2 ota_fc_amp
xsm_p2 vdda vssa sop_p2 son_p2 vcm svbn_p2 sctl_p2 lo lo hi lo hi hi lo ota_fc_cmfb
ess_p2 srvs_p2 0 value={0.2+0.8*(1+tanh(20*((v(sop_p2)+v(son_p2))/2-0.9)))/2}
rss_p2 srvs_p2 sctl_p2 1e8 noisy=0
eh_p21 h_p21 0 xx_p2.czp_t xx_p2.czp_b 1
eh_p22 h_p2 h_p21 xx_p2.czn_b xx_p2.czn_t 1

* s&h p3 (and t2), dry run of the hold on csd, cey takes ue1 across the inputs
ib_hp vdda ibias_hp 10u
xb_hp vdda vssa vrefp vrefn ibias_hp lo ibx_hp ibs_hp vicm_hp vth_hi_hp vth_lo_hp bias
rd_hp vdda ibx_hp 100k
xs_hp vdda vssa vcm vcm sgp_hp sgn_hp sop_hp son_hp vcm vicm_hp lo lo hi hi lo hi lo hi lo lo hi lo
+ hi hi lo lo hi hi lo lo hi lo hi sh_core
rsg_hpp sgp_hp vicm_hp 1g noisy=0
rsg_hpn sgn_hp vicm_hp 1g noisy=0
rsf_hpp sop_hp sgp_hp 1g noisy=0
rsf_hpn son_hp sgn_hp 1g noisy=0
xsa_hp vdda vssa sgn_hp sgp_hp sop_hp son_hp ibs_hp lo hi sctl_hp svbn_hp ota_fc_amp
xsm_hp vdda vssa sop_hp son_hp vcm svbn_hp sctl_hp lo lo hi lo hi hi lo ota_fc_cmfb
ess_hp srvs_hp 0 value={0.2+0.8*(1+tanh(20*((v(sop_hp)+v(son_hp))/2-0.9)))/2}
rss_hp srvs_hp sctl_hp 1e8 noisy=0
eh_hp1 h_hp1 0 xs_hp.ceyp_a xs_hp.ceyp_b 1.3333
eh_hp2 h_hp h_hp1 xs_hp.ceyn_b xs_hp.ceyn_a 1.3333

* operating points by source stepping: gmin stepping takes about a minute each on this deck
.options gminsteps=0

