.subckt ota_fc_amp vdda vssa inp inn outp outn ib pd pd_b vctl vbn

* reference diode
xmref ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the bias block sinks the reference current from ib

* bias branches
xmbn1 vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ 10 uA, the bottom gates are large
xmbn2 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ two fingers of the bottom sources
xmcn1 vcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcn2 vcn vcn rcn vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ density of the n cascodes
xrcn rcn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=69 $ fold nodes at about 0.25 V
xrcp vdda rcp vssa sky130_fd_pr__res_high_po w=0.35 l=49 $ top sources at about 0.2 V
xmcp2 vcp vcp rcp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of the p cascodes
xmcp3 vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp1 vtp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own gate for the tail keeps ib fast
xmtp2 vtp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep
xmoffib ib pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcp vcp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmofftp vtp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffbn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcn vcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair, pair in its own well
xmtail tail vtp vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=126.96 ps=137.54 $ 120 uA
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=84.64 ps=95.22 $ weak inversion for gm near 1 mS
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=84.64 ps=95.22

* bottom sources, part on the cmfb control
xmbotp foldp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22
xmbotcp foldp vctl vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=13.74 ps=13.74
xmbotn foldn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22
xmbotcn foldn vctl vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=13.74 ps=13.74

* cascodes
xmcasnp outp vcn foldp vssa sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
xmcasnn outn vcn foldn vssa sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=27.9 ps=33.48
xmcaspp outp vcp topp vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48
xmcaspn outn vcp topn vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48

* top sources
xmtopp topp ib vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48 $ 50 uA
xmtopn topn ib vdda vdda sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=52.9 ps=63.48

cw_outp outp vssa 10f $ wire load estimate
cw_outn outn vssa 10f $ wire load estimate
.ends

.subckt ota_fc_cmfb vdda vssa outp outn vcm vbn vctl pd pre pre_b cma cma_b cmb cmb_b

* sense
xcsensep vctl outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, about half the control gate load
xcsensen vctl outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* refresh, charged to vcm minus vbn on cma, shared with the sense capacitors on cmb
xcrefp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, a fifth of the error removed each clock
xcrefn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmrcpn rbotp cma vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcpp rbotp cma_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrcnn rbotn cma vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcnp rbotn cma_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrbp rtopp cma vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrbn rtopn cma vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmropn rbotp cmb outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmropp rbotp cmb_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmronn rbotn cmb outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmronp rbotn cmb_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrtp rtopp cmb vctl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrtn rtopn cmb vctl vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, outputs held at vcm and the control node at vbn
xmpron outp pre vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprop outp pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprnn outn pre vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprnp outn pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprc vctl pre vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprcd vctl pre_b vctl vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy takes back the injection of mprc

* sleep
xmoffct vctl pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_vctl vctl vssa 5f $ wire load estimate
.ends

.subckt ota_fc vdda vssa inp inn outp outn vcm ib pd pre pre_b cma cma_b cmb cmb_b

* sleep inverse
xmpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xamp vdda vssa inp inn outp outn ib pd pd_b vctl vbn ota_fc_amp
xcmfb vdda vssa outp outn vcm vbn vctl pd pre pre_b cma cma_b cmb cmb_b ota_fc_cmfb
.ends
