* startup: bias and both otas from a long sleep, five precharge clocks, then refresh every clock

.param tw=20u tc=200n
vdd vdda 0 {vdd}
vss vssa 0 0

* references and bias current from the bench
vrp rp 0 1.1
vrn rn 0 0.7
vcmsrc cms 0 0.9
rrp rp vrefp 100
rrn rn vrefn 100
rcm cms vcm 100
crp vrefp 0 100n
crn vrefn 0 100n
ccm vcm 0 100n
iib 0 ibias 10u

* enable and phases, 1 ns edges through 100 ohm
vpd pds 0 pwl(0 {vdd} {tw} {vdd} {tw+1n} 0)
rpd pds pd 100
vpre pres 0 pwl(0 0 {tw+2n} 0 {tw+3n} {vdd} {tw+5*tc-2n} {vdd} {tw+5*tc-1n} 0)
vpreb prebs 0 pwl(0 {vdd} {tw+2n} {vdd} {tw+3n} 0 {tw+5*tc-2n} 0 {tw+5*tc-1n} {vdd})
rpre pres pre 100
rpreb prebs pre_b 100
vcma cmas 0 pulse(0 {vdd} {tw+2n} 1n 1n {tc/2-5n} {tc})
vcmab cmabs 0 pulse({vdd} 0 {tw+2n} 1n 1n {tc/2-5n} {tc})
vcmb cmbs 0 pulse(0 {vdd} {tw+tc/2+2n} 1n 1n {tc/2-5n} {tc})
vcmbb cmbbs 0 pulse({vdd} 0 {tw+tc/2+2n} 1n 1n {tc/2-5n} {tc})
rcma cmas cma 100
rcmab cmabs cma_b 100
rcmb cmbs cmb 100
rcmbb cmbbs cmb_b 100

xbias vdda vssa vrefp vrefn ibias pd ibx ibs vicm vth_hi vth_lo bias

* x2 ota in its reset configuration, summing nodes reset to vicm in precharge
xx2 vdda vssa xgn xgp xop xon vcm ibx pd pre pre_b cma cma_b cmb cmb_b ota_fc
cxfp xop xgp 0.75p
cxfn xon xgn 0.75p
cxgp xgp 0 1.5p
cxgn xgn 0 1.5p
cxlp xop 0 1p
cxln xon 0 1p
xsxp xgp pre vicm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsxn xgn pre vicm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample-and-hold ota, cey and its wiring on the nodes, the output load and x2 sampling on the outputs
xsh vdda vssa sgn sgp sop son vcm ibs pd pre pre_b cma cma_b cmb cmb_b ota_fc
csfp sop sgp 0.75p
csfn son sgn 0.75p
csgp sgp 0 1.1p
csgn sgn 0 1.1p
cslp sop 0 1.75p
csln son 0 1.75p
xssp sgp pre vicm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xssn sgn pre vicm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 1n 24u
let tw = 20u
let tc = 200n
let xcm = (v(xop)+v(xon))/2
let scm = (v(sop)+v(son))/2

* levels taken at the end of each clock, after the switching kicks have settled
let klast = 0
foreach node ibx ibs vicm xcm scm
  meas tran vfin avg $node from=23.6u to=24u
  let kn = 0
  let k = 1
  while k < 20
    let tk = tw + k*tc - 3n
    meas tran vk find $node at=$&tk
    if abs(vk - vfin) > 5m
      let kn = k
      if k > klast
        let klast = k
      end
    end
    let k = k + 1
  end
  echo "node $node last $&kn fin $&vfin"
end
let settle = ((klast + 1)*tc - 3n)*1e9
echo "settle_ns = $&settle"
.endc
.end
