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

* differential input around the bias block's vicm
vid vd 0 0
einp inp 0 value={v(vicm)+v(vd)/2}
einn inn 0 value={v(vicm)-v(vd)/2}

* x2 ota at ib_x2
ecmx ctlx 0 value={0.2+0.8*(1+tanh(500*((v(xop)+v(xon))/2-v(vcm))))/2}
xx2 vdda vssa inp inn xop xon ibx pd pd_b ctlx vbnx ota_fc_amp
cxop xop 0 1p
cxon xon 0 1p

* sample-and-hold ota at ib_sh
ecms ctls 0 value={0.2+0.8*(1+tanh(500*((v(sop)+v(son))/2-v(vcm))))/2}
xsh vdda vssa inp inn sop son ibs pd pd_b ctls vbns ota_fc_amp
csop sop 0 1p
cson son 0 1p

.control
set num_threads=1
dc vid -2m 2m 4u
let gain_db_min = 1000
foreach c x s
  let vod = v({$c}op) - v({$c}on)
  let gain = deriv(vod)
  let gain_db = db(abs(gain))
  let outside = abs(vod) gt 0.8
  let masked = gain_db + 1000*outside
  let amin = vecmin(masked)
  meas dc vid0 when vod=0 cross=1
  meas dc gain0 find gain_db at=$&vid0
  echo "$c ota: $&amin dB over the swing, $&gain0 dB at zero output"
  if amin < gain_db_min
    let gain_db_min = amin
    let gain_db_zero = gain0
  end
end
echo "gain_db_min = $&gain_db_min"
echo "gain_db_zero = $&gain_db_zero"
.endc
.end
