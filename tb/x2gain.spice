x2gain: loop gain and offset of one bit cycle with correction on and off
.include tb/x2gain_circuit.spice

.control
set num_threads=1
save v(vinp) v(vinn) v(shp) v(shn) v(xop) v(xon) v(xx2.gp) v(xx2.gn) v(vicm) v(xx2.xcore.czp_t) v(xx2.xcore.czp_b)
+ v(xx2.xcore.czn_t) v(xx2.xcore.czn_b) v(xx2.xcore.cexp_a) v(xx2.xcore.cexn_a) v(xsh.xcore.ceyp_a)
+ v(xsh.xcore.ceyn_a)
tran 2n 23.6u
let vx = v(shp)-v(shn)
let vo = v(xop)-v(xon)
let vi = v(vinp)-v(vinn)
let cmx = (v(xx2.gp)+v(xx2.gn))/2-v(vicm)
let vcz = v(xx2.xcore.czp_t)-v(xx2.xcore.czp_b)-v(xx2.xcore.czn_t)+v(xx2.xcore.czn_b)
let vce = v(xx2.xcore.cexp_a)-v(xx2.xcore.cexn_a)
let vcy = v(xsh.xcore.ceyp_a)-v(xsh.xcore.ceyn_a)
let tph = 200n

* residues held by the s&h, the mean of the ends of p1 and p2, where the x2 samples them
let x = vector(20)
let j = 0
while j < 5
  let k = 0
  while k < 4
    let slot = 24*j+8+4*k
    let ta = (slot+1)*tph-3n
    let tb = (slot+2)*tph-3n
    meas tran ma find vx at=$&ta > /dev/null
    meas tran mb find vx at=$&tb > /dev/null
    let x[4*j+k] = (ma+mb)/2
    let k = k+1
  end
  let j = j+1
end

* loop gain, least squares on the d = 0 cycles, offset removed
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let n = 0
let j = 0
while j < 2
  let k = 0
  while k < 3
    let xk = x[4*j+k]
    let yk = x[4*j+k+1]
    let sx = sx+xk
    let sy = sy+yk
    let sxx = sxx+xk*xk
    let sxy = sxy+xk*yk
    let n = n+1
    let k = k+1
  end
  let j = j+1
end
let g = (n*sxy-sx*sy)/(n*sxx-sx*sx)
let c = (sy-g*sx)/n
let sx = x[8]+x[9]+x[10]
let sy = x[9]+x[10]+x[11]
let sxx = x[8]*x[8]+x[9]*x[9]+x[10]*x[10]
let sxy = x[8]*x[9]+x[9]*x[10]+x[10]*x[11]
let gu = (3*sxy-sx*sy)/(3*sxx-sx*sx)
let cu = (sy-gu*sx)/3

* offset of the cycles with 5 mV forced, the fit's c with its g, less c without the forced offset;
* x(k+1) = g x(k) + c acts as an offset of c/(g-1) on the input of the cycles
let cof = 0
let con = 0
let k = 0
while k < 3
  let cof = cof+(x[13+k]-gu*x[12+k])/3
  let con = con+(x[17+k]-g*x[16+k])/3
  let k = k+1
end
let off_off = (cof-cu)/(gu-1)
let off_on = (con-c)/(g-1)
meas tran ia find vi at=1000n > /dev/null
meas tran ib find vi at=5800n > /dev/null
let g3 = (x[0]-x[4])/(ia-ib)

* summing-node common mode in t3 and p4, correction on, from the closing of the lines to the opening
let cmmax = 0
let cmt3 = 0
let j = 0
while j < 2
  let ta = (24*j+7)*tph+15n
  let tb = ta+tph-18.5n
  meas tran mhi max cmx from=$&ta to=$&tb > /dev/null
  meas tran mlo min cmx from=$&ta to=$&tb > /dev/null
  if abs(mhi) > cmt3
    let cmt3 = abs(mhi)
  end
  if abs(mlo) > cmt3
    let cmt3 = abs(mlo)
  end
  let k = 0
  while k < 4
    let ta = (24*j+11+4*k)*tph+15n
    let tb = ta+tph-18.5n
    meas tran mhi max cmx from=$&ta to=$&tb > /dev/null
    meas tran mlo min cmx from=$&ta to=$&tb > /dev/null
    if abs(mhi) > cmmax
      let cmmax = abs(mhi)
    end
    if abs(mlo) > cmmax
      let cmmax = abs(mlo)
    end
    let k = k+1
  end
  let j = j+1
end

* p1 settling, remaining error by the exponential through three late samples, over the output it
* settles to: cf starts p1 at the last output, so the step itself can be small
let settle = 0
let k = 0
while k < 3
  let t0s = (8+4*k)*tph
  let t3s = t0s+tph-3n
  let t2s = t3s-20n
  let t1s = t3s-40n
  meas tran v1 find vo at=$&t1s > /dev/null
  meas tran v2 find vo at=$&t2s > /dev/null
  meas tran v3 find vo at=$&t3s > /dev/null
  let ratio = (v3-v2)/(v2-v1)
  let rest = abs(v3-v2)
  if ratio > 0 & ratio < 0.9
    let rest = abs(v3-v2)*ratio/(1-ratio)
  end
  if rest/abs(v3) > settle
    let settle = rest/abs(v3)
  end
  let k = k+1
end

* hold droop, referred to the outputs: settling is the s&h output's motion over the last 40 ns of
* p2, scaled to a phase; leakage is that of the floating plates, cz over p3, cex plate a over p2 and
* p3 (twice, cex = 2cx), cey plate a over p4; cer never floats
let settle_droop = 0
let leak_droop = 0
let k = 0
while k < 3
  let ta = (10+4*k)*tph-43n
  let tb = (10+4*k)*tph-3n
  meas tran sa find vx at=$&ta > /dev/null
  meas tran sb find vx at=$&tb > /dev/null
  if 5*abs(sb-sa) > settle_droop
    let settle_droop = 5*abs(sb-sa)
  end
  let ta = (11+4*k)*tph+18n
  let tb = (12+4*k)*tph-3n
  meas tran ya find vcy at=$&ta > /dev/null
  meas tran yb find vcy at=$&tb > /dev/null
  if abs(yb-ya) > leak_droop
    let leak_droop = abs(yb-ya)
  end
  let ta = (10+4*k)*tph+18n
  let tb = (11+4*k)*tph-3n
  meas tran za find vcz at=$&ta > /dev/null
  meas tran zb find vcz at=$&tb > /dev/null
  if abs(zb-za) > leak_droop
    let leak_droop = abs(zb-za)
  end
  let ta = (9+4*k)*tph+18n
  meas tran ca find vce at=$&ta > /dev/null
  meas tran cb find vce at=$&tb > /dev/null
  if 2*abs(cb-ca) > leak_droop
    let leak_droop = 2*abs(cb-ca)
  end
  let k = k+1
end

echo "gain = $&g"
echo "gain_uncorr = $&gu"
let gerr = g-2
let guerr = gu-2
let gden = abs(gerr)
if gden < 1e-9
  let gden = 1e-9
end
let gratio = abs(guerr)/gden
echo "gain_error = $&gerr"
echo "gain_uncorr_error = $&guerr"
echo "gain_error_ratio = $&gratio"
echo "t3_gain = $&g3"
let off_on = off_on*1000
let off_off = off_off*1000
let oden = abs(off_on)
if oden < 1e-9
  let oden = 1e-9
end
let oratio = abs(off_off)/oden
echo "offset_on_mv = $&off_on"
echo "offset_off_mv = $&off_off"
echo "offset_ratio = $&oratio"
let cmmax = cmmax*1000
let cmt3 = cmt3*1000
let settle_droop = settle_droop/1.5625m
let leak_droop = leak_droop/1.5625m
echo "cm_p4_mv = $&cmmax"
echo "cm_t3_mv = $&cmt3"
echo "settle_p1 = $&settle"
echo "droop_settle_lsb = $&settle_droop"
echo "droop_leak_lsb = $&leak_droop"
.endc
.end
