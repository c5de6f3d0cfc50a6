x2gain_core: loop gain of one bit cycle with correction on, the first two conversions of x2gain
.include tb/x2gain_circuit.spice

.control
set num_threads=1
save v(shp) v(shn)
tran 2n 9.25u
let vx = v(shp)-v(shn)
let tph = 200n

* residues held by the s&h, the mean of the ends of p1 and p2, where the x2 samples them
let x = vector(8)
let j = 0
while j < 2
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
echo "gain = $&g"
.endc
.end
