.subckt ota_fc_amp vdda vssa inp inn outp outn ib pd pd_b vctl vctlref

* reference diode
xmref ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the bias block sinks the reference current from ib

* bias branches
xmbn1 vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16 $ 10 uA, the bottom gates are large
xmbn2 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ two fingers of the bottom sources
xmtp1 vtp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own gate for the tail keeps ib fast
xmtp2 vtp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xmbd1 vbd ib vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA, own diode so that vbn keeps the other mirrors
xmbd2 vbd vbd sbd vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the bottom sources
xrbd sbd vssa vssa sky130_fd_pr__res_high_po w=1.41 l=71 $ 0.1 V, as at the bottom sources

* booster references, fold nodes and top sources set by kit resistors
xmrn refn ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xrrn refn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=130 $ fold nodes at about 0.32 V, room for the bottom resistors
xrrp vdda refp vssa sky130_fd_pr__res_high_po w=0.35 l=98 $ top sources at about 0.25 V
xmrp refp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA

* sleep
xmoffib ib pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmofftp vtp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffbn vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffbd vbd pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffgnp gnp pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffgnn gnn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffgpp gpp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffgpn gpn pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair, pair in its own well
xmtail tail vtp vdda vdda sky130_fd_pr__pfet_01v8 w=360 l=1 nf=36 ad=52.2 as=55.1 pd=190.44 ps=201.02 $ 180 uA, p1 settles at a feedback factor of 0.053
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=105.8 ps=116.38 $ moderate inversion, gm near 1.2 mS
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=105.8 ps=116.38

* bottom sources, part on the cmfb control
xmbotp foldp vbd sbp vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48 $ l = 1 um keeps them saturated above the 0.1 V of poly at ff_hot
xmbotcp foldp vctl sbcp vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48
xmbotn foldn vbd sbn vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48
xmbotcn foldn vctl sbcn vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=22.9 ps=27.48
xrsbp sbp vssa vssa sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.7 kohm, 0.1 V: an nmos makes three times a pmos's noise for its gm
xrsbcp sbcp vssa vssa sky130_fd_pr__res_high_po w=1.41 l=6
xrsbn sbn vssa vssa sky130_fd_pr__res_high_po w=1.41 l=6
xrsbcn sbcn vssa vssa sky130_fd_pr__res_high_po w=1.41 l=6

* cascodes, gates driven by the boosters, p cascodes in their own wells for headroom
xmcasnp outp gnp foldp vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9
xmcasnn outn gnn foldn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=22.32 ps=27.9
xmcaspp outp gpp topp topp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=16 ad=14.5 as=16.312 pd=54.64 ps=61.47
xmcaspn outn gpn topn topn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=16 ad=14.5 as=16.312 pd=54.64 ps=61.47

* top sources
xmtopp topp ib vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=31.74 ps=42.32 $ 30 uA
xmtopn topn ib vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=31.74 ps=42.32 $ 30 uA

* n cascode boosters, pmos pair from the fold node to the reference
xmbntp bntp vtp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 6 uA, doublet above the hold loop's unity
xmbnrp bndp refn bntp vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbnfp gnp foldp bntp vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbndp bndp bndp smdp vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsmdp smdp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm against the mirror's noise, more costs hold phase margin
xmbnmp gnp bndp smmp vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsmmp smmp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50
xmbntn bntn vtp vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 6 uA
xmbnrn bndn refn bntn vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbnfn gnn foldn bntn vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbndn bndn bndn smdn vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsmdn smdn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50
xmbnmn gnn bndn smmn vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsmmn smmn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=50

* p cascode boosters, nmos pair from the top node to the reference
xmbptp bptp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA
xmbprp bpdp refp bptp vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider pair for gm into the cascode gates
xmbpfp gpp topp bptp vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpdp bpdp bpdp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpmp gpp bpdp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbptn bptn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2 uA
xmbprn bpdn refp bptn vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpfn gpn topn bptn vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpdn bpdn bpdn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpmn gpn bpdn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of one fold node at a fifth of a side, control gate tied to its output
xmrtail rtail vtp vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=1 nf=2 ad=5.22 as=10.44 pd=18.58 ps=37.16 $ 18 uA, a tenth of the tail
xmrinp rfold inp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ equal halves on both inputs keep the summing nodes balanced
xmrinn rfold inn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16
xmrbot rfold vbd srb vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ two fingers of each bottom half
xmrbotc rfold vctlref srbc vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xrrb srb vssa vssa sky130_fd_pr__res_high_po w=1.41 l=35 $ the bottom halves' degeneration at a fifth of their current
xrrbc srbc vssa vssa sky130_fd_pr__res_high_po w=1.41 l=35
xmrcasn vctlref gnp rfold vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xmrcasp vctlref gpn rtop rtop sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
xmrtop rtop ib vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16 $ 6 uA, slews vctlref at wake
xmoffref vctlref pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_outp outp vssa 10f $ wire load estimate
cw_outn outn vssa 10f $ wire load estimate
.ends

.subckt ota_fc_cmfb vdda vssa outp outn vcm vctlref vctl pd pre pre_b cma cma_b cmb cmb_b

* sense
xcsensep vctl outp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, less load on the outputs for p1
xcsensen vctl outn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* refresh, charged to vcm minus vctlref on cma, shared with the sense capacitors on cmb
xcrefp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, equal to the sense capacitors
xcrefn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xmrcpn rbotp cma vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small switches: their kick reaches the outputs
xmrcpp rbotp cma_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrcnn rbotn cma vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrcnp rbotn cma_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrbp rtopp cma vctlref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrbn rtopn cma vctlref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmropn rbotp cmb outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmropp rbotp cmb_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmronn rbotn cmb outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmronp rbotn cmb_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrtp rtopp cmb vctl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrtn rtopn cmb vctl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge, outputs held at vcm and the control node at the replica's level
xmpron outp pre vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprop outp pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprnn outn pre vcm vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprnp outn pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprc vctl pre vctlref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprcd vctl pre_b vctl vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy takes back the injection of mprc

* sleep
xmoffct vctl pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_vctl vctl vssa 5f $ wire load estimate
.ends

.subckt ota_fc vdda vssa inp inn outp outn vcm ib pd pre pre_b cma cma_b cmb cmb_b

* sleep inverse
xmpdp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xamp vdda vssa inp inn outp outn ib pd pd_b vctl vctlref ota_fc_amp
xcmfb vdda vssa outp outn vcm vctlref vctl pd pre pre_b cma cma_b cmb cmb_b ota_fc_cmfb
.ends
