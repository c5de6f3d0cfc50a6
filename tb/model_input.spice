model_input: input transfer of t3 across the range, for the model's input gain, offset and bow
.include tb/x2gain_circuit.spice

* each input is one run up to the end of t3 of the first conversion
.options reltol=1e-3 vntol=1e-6

* references and common mode decoupled as the converter's bench feeds them, 100 Ohm (altered below)
* and 10 nF
crefp_bench vrefp 0 10n
crefn_bench vrefn 0 10n
ccm_bench vcm 0 10n

.control
set num_threads=1
set numdgt=12
save v(xop) v(xon) v(vinp_s) v(vinn_s)
let j = 0
foreach level -0.75 0 0.75
  alterparam vx0 = $level
  reset
  alter rrp = 100
  alter rrn = 100
  alter rcm = 100
  tran 2n 1.6u
  let vo = v(xop)-v(xon)
  * inputs are the source's, ahead of the 1 kOhm, as the converter's bench states them
  let vi = v(vinp_s)-v(vinn_s)
  meas tran mx find vo at=1597n > /dev/null
  meas tran mi find vi at=1000n > /dev/null
  let first$&j = mx
  let level$&j = mi
  print first$&j level$&j
  let j = j+1
end
.endc
.end
