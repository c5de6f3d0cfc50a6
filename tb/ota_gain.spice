* ota_gain: open-loop dc gain of both ota_fc instances over the output swing
* the bench drives the amplifier inside ota_fc, so it names the cell file itself
.include $ROOT/cells/ota_fc.spice

* the switched-capacitor cmfb has no dc path, so each amplifier is taken without it and its control
* node is driven by a bench servo that holds the output common mode at vcm
vdd vdda 0 {vdd}
vss vssa 0 0
vrp rp 0 1.1
vrn rn 0 0.7
rrp rp vrefp 100
rrn rn vrefn 100
crp vrefp 0 100n
crn vrefn 0 100n
vcm vcm 0 0.9
iib 0 ibias 10u
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias vdda vssa vrefp vrefn ibias pd ibx ibs vicm vth_hi vth_lo bias

* each output held at its target by a loop closed below 1 nHz, open at the 10 Hz measurement
vtx targetx 0 0
blx lx 0 v = 0.1*(v(targetx)-(v(xop)-v(xon)))
rlx lx fx 1g
clx fx 0 1
vacx dx fx dc 0 ac 1
einpx inpx 0 value={v(vicm)+v(dx)/2}
einnx innx 0 value={v(vicm)-v(dx)/2}
vts targets 0 0
bls ls 0 v = 0.1*(v(targets)-(v(sop)-v(son)))
rls ls fs 1g
cls fs 0 1
vacs ds fs dc 0 ac 1
einps inps 0 value={v(vicm)+v(ds)/2}
einns inns 0 value={v(vicm)-v(ds)/2}

* x2 ota at ib_x2
ecmx ctlx 0 value={0.2+0.8*(1+tanh(500*((v(xop)+v(xon))/2-v(vcm))))/2}
xx2 vdda vssa inpx innx xop xon ibx pd pd_b ctlx vbnx ota_fc_amp
cxop xop 0 1p
cxon xon 0 1p

* sample-and-hold ota at ib_sh
ecms ctls 0 value={0.2+0.8*(1+tanh(500*((v(sop)+v(son))/2-v(vcm))))/2}
xsh vdda vssa inps inns sop son ibs pd pd_b ctls vbns ota_fc_amp
csop sop 0 1p
cson son 0 1p

.control
set num_threads=1
let gain_db_min = 1000
let gain_db_zero = 0
let swing_min = 1
foreach level -0.8 -0.4 0 0.4 0.8
  alter vtx dc = $level
  alter vts dc = $level
  op
  let reached_x = v(xop) - v(xon)
  let reached_s = v(sop) - v(son)
  echo "outputs at $level V target: x ota $&reached_x V, s ota $&reached_s V"
  ac lin 1 10 10
  foreach c x s
    let gain_db = db(mag(v({$c}op) - v({$c}on)))
    echo "$c ota at $level V: $&gain_db dB"
    if gain_db < gain_db_min
      let gain_db_min = gain_db
    end
    if $level = 0 & gain_db_zero = 0
      let gain_db_zero = gain_db
    end
  end
  destroy all
end
echo "gain_db_min = $&gain_db_min"
echo "gain_db_zero = $&gain_db_zero"
.endc
.end
