model_loop: residues of the bit cycles, for the model's loop gain, offset and reference step
.include tb/x2gain_circuit.spice

* conversions 0 and 1 correct, conversion 2 does not and is left out where only the corrected loop is needed
.csparam conversions = {conversions}

* reltol 1e-3 moved the gain by 1.4e-5 and the offsets by 20 uV from x2gain's 1e-4, at about 0.6
* of its cost (tt)
.options reltol=1e-3 vntol=1e-6

* references and common mode decoupled as the converter's bench feeds them, 100 Ohm (altered below)
* and 10 nF: the reference step then holds the drop of the ladder current and the droop of the step
crefp_bench vrefp 0 10n
crefn_bench vrefn 0 10n
ccm_bench vcm 0 10n

.control
set num_threads=1
set numdgt=12
alter rrp = 100
alter rrn = 100
alter rcm = 100
save v(shp) v(shn) v(xop) v(xon) v(vrefp) v(vrefn)
let stop = 4.8u*conversions
tran 2n $&stop
let vx = v(shp)-v(shn)
let vo = v(xop)-v(xon)
let tph = 200n

* residues x0 to x3 of each conversion as the comparators see them and the s&h takes them, the
* x2 output at the end of t3 and of each p4
let j = 0
while j < conversions
  let k = 0
  while k < 4
    let ta = (24*j+8+4*k)*tph-3n
    meas tran mx find vo at=$&ta > /dev/null
    let residue$&j$&k = mx
    print residue$&j$&k
    let k = k+1
  end

* the x2 output at the end of the fourth cycle, which steps the reference by d = +1, -1, +1
  let ta = (24*j+24)*tph-3n
  meas tran mo find vo at=$&ta > /dev/null
  let output$&j = mo
  print output$&j
  let j = j+1
end

let vr = 2*(v(vrefp)-v(vrefn))
wrdata loop.dat vx vo vr
.endc
.end
