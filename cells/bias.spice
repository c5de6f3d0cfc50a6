.subckt bias vdda vssa vrefp vrefn ibias pd ib_x2 ib_sh vicm vth_hi vth_lo

* sleep inverse
xmpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode, 16 fingers of 0.625 uA
xmdiode ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=20.64 ps=23.22 $ stays on in sleep to give the bench current a path
xmgate ibias pd_b gate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgateoff gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota currents, sunk from the pmos reference diode of each ota
xmx2 ib_x2 gate vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9 $ 5 uA
xmsh ib_sh gate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=7.74 ps=7.74 $ 3.125 uA, 5/8 of ib_x2 for the 150 uA budget

* summing node common mode, divider buffered by a unity-gain ota and a follower for fast wake
xmvtop rtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtop rtop vfol vssa sky130_fd_pr__res_high_po w=0.35 l=233 $ 3 uA
xmfold vfol vfol vdiv vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower gate a vgs above the tap
xrbot vdiv vssa vssa sky130_fd_pr__res_high_po w=0.35 l=184
xmbsink vbp gate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74 $ 2.5 uA
xmbdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbtail btail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32 $ 15 uA, the output slews at 7 V/us
xmbin bdiode vdiv btail btail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xmbfb vicm vicm btail btail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xmbmd bdiode bdiode vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbmo vicm bdiode vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfol vdda vfol vicm vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the diode, pulls vicm up only when it is well below the tap
xcvicm vicm vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, holds vicm against the summing node resets
xmboff vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvoff vicm pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator thresholds, 0.1 V steps from vrefp to vrefn
xrl1 vrefp vth_hi vssa sky130_fd_pr__res_high_po w=0.35 l=49
xrl2 vth_hi vmid vssa sky130_fd_pr__res_high_po w=0.35 l=49
xrl3 vmid vth_lo vssa sky130_fd_pr__res_high_po w=0.35 l=49
xrl4 vth_lo rlad vssa sky130_fd_pr__res_high_po w=0.35 l=48 $ one um less for the switch
xmladder rlad pd_b vrefn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvhi vth_hi vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF against comparator kickback
xcvlo vth_lo vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

cw_vicm vicm vssa 50f $ wire load estimate
.ends
