* stability: differential and common-mode loop gain of each feedback configuration
* the bench breaks the loops inside ota_fc, so it names the cell file itself
.include $ROOT/cells/ota_fc.spice

* the differential loop is broken at the ota inputs and the cmfb loop at its control node, each by a
* 1 GH inductor with the test signal through 1 F, the control node kept at its operating point by a
* 100 Mohm servo, and a replica amplifier keeping the gate load of the control node
* node loads a side: p1 holds cd1, cd2, cdx, cz and twice cex and cer (across the nodes), p2 holds cx,
* cr and cer, the s&h hold cey (1 pF) and its wiring
* in p4 cf (0.75 pF) holds the output for p1, beside the s&h load
vdd vdda 0 {vdd}
vss vssa 0 0
vrp rp 0 1.1
vrn rn 0 0.7
vcmsrc cms 0 0.9
rrp rp vrefp 100
rrn rn vrefn 100
rcm cms vcm 100
crp vrefp 0 100n
crn vrefn 0 100n
ccm vcm 0 100n
vpd pd 0 0
vpdb pd_b 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
* cmfb refresh phase: the refresh capacitors on the outputs (cmb high) or off them (cma high)
vrefresh off 0 0
bcma cma 0 v = {vdd}*v(off)
bcmab cma_b 0 v = {vdd}*(1-v(off))
bcmb cmb 0 v = {vdd}*(1-v(off))
bcmbb cmb_b 0 v = {vdd}*v(off)
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
vcc cc 0 dc 0 ac 1

* p1
ip1m 0 ibias_p1m 10u
xbp1m vdda vssa vrefp vrefn ibias_p1m pd ibx_p1m ibs_p1m vicm_p1m vth_hi_p1m vth_lo_p1m bias
ip1r 0 ibias_p1r 10u
xbp1r vdda vssa vrefp vrefn ibias_p1r pd ibx_p1r ibs_p1r vicm_p1r vth_hi_p1r vth_lo_p1r bias
rp1dm vdda ibs_p1m 100k
rp1dr vdda ibs_p1r 100k
xp1amp vdda vssa ip_p1 in_p1 op_p1 on_p1 ibx_p1m pd pd_b ctl_p1 vbn_p1 ota_fc_amp
xp1cmfb vdda vssa op_p1 on_p1 vcm vbn_p1 sns_p1 pd lo hi cma cma_b cmb cmb_b ota_fc_cmfb
xp1rep vdda vssa rip_p1 rin_p1 rop_p1 ron_p1 ibx_p1r pd pd_b sns_p1 rvbn_p1 ota_fc_amp
ep1srv srv_p1 0 value={0.2+0.8*(1+tanh(500*((v(op_p1)+v(on_p1))/2-0.9)))/2}
rp1srv srv_p1 sns_p1 1e8
lp1ctl sns_p1 ctl_p1 1g
cp1ctl cc ctl_p1 1
* gp feeds inn, gn feeds inp
cp1fp op_p1 gp_p1 0.75p
cp1gp gp_p1 0 7.5p
cp1lp op_p1 0 1.02p
rp1gp gp_p1 vicm_p1 1e12
lp1gp gp_p1 in_p1 1g
cp1ip dn in_p1 1
cp1rfp rop_p1 rin_p1 0.75p
cp1rgp rin_p1 0 7.5p
cp1rlp rop_p1 0 1.02p
rp1rgp rin_p1 vicm_p1 1e12
cp1fn on_p1 gn_p1 0.75p
cp1gn gn_p1 0 7.5p
cp1ln on_p1 0 1.02p
rp1gn gn_p1 vicm_p1 1e12
lp1gn gn_p1 ip_p1 1g
cp1in dp ip_p1 1
cp1rfn ron_p1 rip_p1 0.75p
cp1rgn rip_p1 0 7.5p
cp1rln ron_p1 0 1.02p
rp1rgn rip_p1 vicm_p1 1e12
ep1vicm vicm_p1 0 vicm_p1m 0 1

* p2
ip2m 0 ibias_p2m 10u
xbp2m vdda vssa vrefp vrefn ibias_p2m pd ibx_p2m ibs_p2m vicm_p2m vth_hi_p2m vth_lo_p2m bias
ip2r 0 ibias_p2r 10u
xbp2r vdda vssa vrefp vrefn ibias_p2r pd ibx_p2r ibs_p2r vicm_p2r vth_hi_p2r vth_lo_p2r bias
rp2dm vdda ibs_p2m 100k
rp2dr vdda ibs_p2r 100k
xp2amp vdda vssa ip_p2 in_p2 op_p2 on_p2 ibx_p2m pd pd_b ctl_p2 vbn_p2 ota_fc_amp
xp2cmfb vdda vssa op_p2 on_p2 vcm vbn_p2 sns_p2 pd lo hi cma cma_b cmb cmb_b ota_fc_cmfb
xp2rep vdda vssa rip_p2 rin_p2 rop_p2 ron_p2 ibx_p2r pd pd_b sns_p2 rvbn_p2 ota_fc_amp
ep2srv srv_p2 0 value={0.2+0.8*(1+tanh(500*((v(op_p2)+v(on_p2))/2-0.9)))/2}
rp2srv srv_p2 sns_p2 1e8
lp2ctl sns_p2 ctl_p2 1g
cp2ctl cc ctl_p2 1
* gp feeds inn, gn feeds inp
cp2fp op_p2 gp_p2 0.75p
cp2gp gp_p2 0 2.55p
cp2lp op_p2 0 0.77p
rp2gp gp_p2 vicm_p2 1e12
lp2gp gp_p2 in_p2 1g
cp2ip dn in_p2 1
cp2rfp rop_p2 rin_p2 0.75p
cp2rgp rin_p2 0 2.55p
cp2rlp rop_p2 0 0.77p
rp2rgp rin_p2 vicm_p2 1e12
cp2fn on_p2 gn_p2 0.75p
cp2gn gn_p2 0 2.55p
cp2ln on_p2 0 0.77p
rp2gn gn_p2 vicm_p2 1e12
lp2gn gn_p2 ip_p2 1g
cp2in dp ip_p2 1
cp2rfn ron_p2 rip_p2 0.75p
cp2rgn rip_p2 0 2.55p
cp2rln ron_p2 0 0.77p
rp2rgn rip_p2 vicm_p2 1e12
ep2vicm vicm_p2 0 vicm_p2m 0 1

* p4
ip4m 0 ibias_p4m 10u
xbp4m vdda vssa vrefp vrefn ibias_p4m pd ibx_p4m ibs_p4m vicm_p4m vth_hi_p4m vth_lo_p4m bias
ip4r 0 ibias_p4r 10u
xbp4r vdda vssa vrefp vrefn ibias_p4r pd ibx_p4r ibs_p4r vicm_p4r vth_hi_p4r vth_lo_p4r bias
rp4dm vdda ibs_p4m 100k
rp4dr vdda ibs_p4r 100k
xp4amp vdda vssa ip_p4 in_p4 op_p4 on_p4 ibx_p4m pd pd_b ctl_p4 vbn_p4 ota_fc_amp
xp4cmfb vdda vssa op_p4 on_p4 vcm vbn_p4 sns_p4 pd lo hi cma cma_b cmb cmb_b ota_fc_cmfb
xp4rep vdda vssa rip_p4 rin_p4 rop_p4 ron_p4 ibx_p4r pd pd_b sns_p4 rvbn_p4 ota_fc_amp
ep4srv srv_p4 0 value={0.2+0.8*(1+tanh(500*((v(op_p4)+v(on_p4))/2-0.9)))/2}
rp4srv srv_p4 sns_p4 1e8
lp4ctl sns_p4 ctl_p4 1g
cp4ctl cc ctl_p4 1
* gp feeds inn, gn feeds inp
cp4fp op_p4 gp_p4 0.75p
cp4gp gp_p4 0 2.35p
cp4lp op_p4 0 1.52p
rp4gp gp_p4 vicm_p4 1e12
lp4gp gp_p4 in_p4 1g
cp4ip dn in_p4 1
cp4rfp rop_p4 rin_p4 0.75p
cp4rgp rin_p4 0 2.35p
cp4rlp rop_p4 0 1.52p
rp4rgp rin_p4 vicm_p4 1e12
cp4fn on_p4 gn_p4 0.75p
cp4gn gn_p4 0 2.35p
cp4ln on_p4 0 1.52p
rp4gn gn_p4 vicm_p4 1e12
lp4gn gn_p4 ip_p4 1g
cp4in dp ip_p4 1
cp4rfn ron_p4 rip_p4 0.75p
cp4rgn rip_p4 0 2.35p
cp4rln ron_p4 0 1.52p
rp4rgn rip_p4 vicm_p4 1e12
ep4vicm vicm_p4 0 vicm_p4m 0 1

* hold
iholdm 0 ibias_holdm 10u
xbholdm vdda vssa vrefp vrefn ibias_holdm pd ibx_holdm ibs_holdm vicm_holdm vth_hi_holdm vth_lo_holdm bias
iholdr 0 ibias_holdr 10u
xbholdr vdda vssa vrefp vrefn ibias_holdr pd ibx_holdr ibs_holdr vicm_holdr vth_hi_holdr vth_lo_holdr bias
rholddm vdda ibx_holdm 100k
rholddr vdda ibx_holdr 100k
xholdamp vdda vssa ip_hold in_hold op_hold on_hold ibs_holdm pd pd_b ctl_hold vbn_hold ota_fc_amp
xholdcmfb vdda vssa op_hold on_hold vcm vbn_hold sns_hold pd lo hi cma cma_b cmb cmb_b ota_fc_cmfb
xholdrep vdda vssa rip_hold rin_hold rop_hold ron_hold ibs_holdr pd pd_b sns_hold rvbn_hold ota_fc_amp
eholdsrv srv_hold 0 value={0.2+0.8*(1+tanh(500*((v(op_hold)+v(on_hold))/2-0.9)))/2}
rholdsrv srv_hold sns_hold 1e8
lholdctl sns_hold ctl_hold 1g
choldctl cc ctl_hold 1
* gp feeds inn, gn feeds inp
choldfp op_hold gp_hold 0.75p
choldgp gp_hold 0 1.1p
choldlp op_hold 0 0.77p
rholdgp gp_hold vicm_hold 1e12
lholdgp gp_hold in_hold 1g
choldip dn in_hold 1
choldrfp rop_hold rin_hold 0.75p
choldrgp rin_hold 0 1.1p
choldrlp rop_hold 0 0.77p
rholdrgp rin_hold vicm_hold 1e12
choldfn on_hold gn_hold 0.75p
choldgn gn_hold 0 1.1p
choldln on_hold 0 0.77p
rholdgn gn_hold vicm_hold 1e12
lholdgn gn_hold ip_hold 1g
choldin dp ip_hold 1
choldrfn ron_hold rip_hold 0.75p
choldrgn rip_hold 0 1.1p
choldrln ron_hold 0 0.77p
rholdrgn rip_hold vicm_hold 1e12
eholdvicm vicm_hold 0 vicm_holdm 0 1

.control
set num_threads=1
let pm_min = 360
let cm_min = 360

* both halves of each phase, with the refresh capacitors on the outputs (0) and off them (1)
foreach state 0 1
  alter vrefresh dc = $state
  ac dec 40 10k 10g
  foreach c p1 p2 p4 hold
    let tdm = -(v(gn_$c) - v(gp_$c))/(v(ip_$c) - v(in_$c))
    let tcm = -v(sns_$c)/v(ctl_$c)
    let mag = db(tdm)
    let ph = 180/pi*cph(tdm)
    meas ac fu when mag=0 fall=1
    meas ac phu find ph at=$&fu
    let pm = 180 + phu - 360*ceil(phu/360)
    let a0 = mag[0]
    let mcm = db(tcm)
    let pcm = 180/pi*cph(tcm)
    meas ac fcu when mcm=0 fall=1
    meas ac pcu find pcm at=$&fcu
    let cpm = 180 + pcu - 360*ceil(pcu/360)
    echo "$c, refresh capacitors off $state: loop $&a0 dB, unity $&fu Hz, pm $&pm; cmfb unity $&fcu Hz, pm $&cpm"
    if pm < pm_min
      let pm_min = pm
    end
    if cpm < cm_min
      let cm_min = cpm
    end
  end
end
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_min"
.endc
.end
