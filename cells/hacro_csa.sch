v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=MASS}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCMQ}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SETTLE}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUT}
T {bias from IB} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode, unit 2/2 at 10 uA, Vov about 0.45} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=BP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {one unit, 10 uA to the PMOS diode} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 lab=BP}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l11 lab=BP}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
T {PMOS unit 4/1 at 10 uA} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=BPC}
C {devices/lab_pin.sym} 820 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=IBF}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {one unit, 10 uA, from IBF so the cascode bias carries no bias noise} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l18 lab=BPC}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l19 lab=BPC}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l20 lab=VDD}
T {Vov about 0.65, sets 0.45 V across M7 and M8} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l22 lab=BNC}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l23 lab=BPF}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l24 lab=VDD}
T {one PMOS unit, 10 uA, from BPF for the same reason} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=BNC}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=NC1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=BNC}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {density of the NMOS cascodes} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=NC1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 lab=NC1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=VSS}
T {sink replica, folds at one Vgs} 1240 150 0 0 0.2 0.2 {}
T {folded cascode} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MT l=1u w=200u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X
ad=38p as=39.2p pd=219u ps=227.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l35 lab=BPF}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l36 lab=VDD}
T {50 units, 500 uA tail} 1640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M1a l=0.6u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
ad=228p as=243p pd=1209u ps=1310u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l38 lab=F1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l39 lab=MASS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 lab=TAIL}
T {half of the inverting side, gm/Id about 18 for 4 nV, 1440 um2 per side for 1/f} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M2a l=0.6u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
ad=228p as=243p pd=1209u ps=1310u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l42 lab=F2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l43 lab=VCMQ}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l44 lab=TAIL}
T {half of the non-inverting side, as M1} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M1b l=0.6u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
ad=228p as=243p pd=1209u ps=1310u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l46 lab=F1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l47 lab=MASS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l48 lab=TAIL}
T {half of the inverting side, gm/Id about 18 for 4 nV, 1440 um2 per side for 1/f} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=M2b l=0.6u w=1200u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X
ad=228p as=243p pd=1209u ps=1310u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l50 lab=F2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l51 lab=VCMQ}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l52 lab=TAIL}
T {half of the non-inverting side, as M1} 3240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M3 l=2u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
ad=11.4p as=12p pd=71.4u ps=76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l53 lab=F1}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l55 lab=IBF}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l56 lab=VSS}
T {30 units, 300 uA, low gm for noise} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=M4 l=2u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
ad=11.4p as=12p pd=71.4u ps=76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l57 lab=F2}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l59 lab=IBF}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l60 lab=VSS}
T {30 units, 300 uA, low gm for noise} 2840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=M5 l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l61 lab=D1}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l62 lab=F1}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l63 lab=BNC}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l64 lab=VSS}
T {cascode, 50 uA} 2440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 250 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l65 lab=O1}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l66 lab=F2}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l67 lab=BNC}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l68 lab=VSS}
T {cascode, 50 uA} 3240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=M7 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l70 lab=S9}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l71 lab=D1}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l72 lab=VDD}
T {mirror, Vov about 0.35, low gm for noise} 2040 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -600 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=7.6p as=10.6p pd=41.52u ps=62.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l74 lab=S10}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l75 lab=D1}
C {devices/lab_pin.sym} 2820 -600 0 0 {name=l76 lab=VDD}
T {mirror, as M7} 2840 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=M9 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l77 lab=S9}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l78 lab=D1}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l79 lab=BPC}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l80 lab=VDD}
T {cascode, 50 uA} 2040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=M10 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.8p as=5.3p pd=21.52u ps=32.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l81 lab=S10}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l82 lab=O1}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l83 lab=BPC}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l84 lab=VDD}
T {cascode, 50 uA} 2840 -450 0 0 0.2 0.2 {}
T {output stage} 4000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -200 0 0 {name=M11 l=1u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
ad=9.5p as=11p pd=53.8u ps=64.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 4020 -230 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 4020 -170 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l87 lab=O1}
C {devices/lab_pin.sym} 4020 -200 0 0 {name=l88 lab=VDD}
T {Vov about 0.5 keeps O1 clear of the cascodes} 4040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=M12 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X
ad=9.8p as=9.8p pd=61.8u ps=61.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l91 lab=IB}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l92 lab=VSS}
T {25 units, 250 uA, slews Cc at about 24 V/us} 4040 150 0 0 0.2 0.2 {}
T {gate on the unfiltered IB, because through its Cgd the output carrier rode on IBF and raised S by 0.2%} 4040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=CC0 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l93 lab=CZ}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l94 lab=OUT}
T {Miller, 1 of 4, 2.5 pF each for GBW about 70 MHz} 4430 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4550 0 0 0 {name=CC1 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4550 -30 0 0 {name=l95 lab=CZ}
C {devices/lab_pin.sym} 4550 30 0 0 {name=l96 lab=OUT}
T {Miller, 2 of 4, 2.5 pF each for GBW about 70 MHz} 4580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 0 0 0 {name=CC2 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -30 0 0 {name=l97 lab=CZ}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l98 lab=OUT}
T {Miller, 3 of 4, 2.5 pF each for GBW about 70 MHz} 4730 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4850 0 0 0 {name=CC3 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4850 -30 0 0 {name=l99 lab=CZ}
C {devices/lab_pin.sym} 4850 30 0 0 {name=l100 lab=OUT}
T {Miller, 4 of 4, 2.5 pF each for GBW about 70 MHz} 4880 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 -250 0 0 {name=RZ w=1u l=7.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4400 -280 0 0 {name=l101 lab=CZ}
C {devices/lab_pin.sym} 4400 -220 0 0 {name=l102 lab=O1}
T {about 2 kOhm, moves the Miller zero into the left half-plane} 4430 -300 0 0 0.2 0.2 {}
T {feedback} 4800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CF model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l103 lab=MASS}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l104 lab=OUT}
T {Cf 0.5 pF, MASS on the top plate} 4830 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 300 0 0 {name=CXO model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 270 0 0 {name=l161 lab=X}
C {devices/lab_pin.sym} 4800 330 0 0 {name=l162 lab=OUT}
T {100 fF, with CXG holds X at half the carrier so the two halves rectify alike} 4830 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 550 0 0 {name=CXG model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 520 0 0 {name=l163 lab=X}
C {devices/lab_pin.sym} 4800 580 0 0 {name=l164 lab=VSS}
T {95 fF, CXO less the 5 fF that X carries of its own} 4830 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=MRA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l105 lab=X}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l107 lab=G}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l108 lab=X}
T {pseudo-resistor half, well at X} 5240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=MRB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l109 lab=X}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l110 lab=MASS}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l111 lab=G}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l112 lab=X}
T {pseudo-resistor half, mirror of MRA} 5640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 300 0 0 {name=MSN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5220 270 0 0 {name=l113 lab=G}
C {devices/lab_pin.sym} 5220 330 0 0 {name=l114 lab=GS}
C {devices/lab_pin.sym} 5180 300 0 0 {name=l115 lab=SETTLE}
C {devices/lab_pin.sym} 5220 300 0 0 {name=l116 lab=VSS}
T {settle switch} 5240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 300 0 0 {name=MSM l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5620 270 0 0 {name=l117 lab=G}
C {devices/lab_pin.sym} 5620 330 0 0 {name=l118 lab=GN}
C {devices/lab_pin.sym} 5580 300 0 0 {name=l119 lab=SETTLEB}
C {devices/lab_pin.sym} 5620 300 0 0 {name=l120 lab=VSS}
T {normal switch} 5640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 550 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5220 520 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 5220 580 0 0 {name=l122 lab=SETTLEB}
C {devices/lab_pin.sym} 5180 550 0 0 {name=l123 lab=SETTLE}
C {devices/lab_pin.sym} 5220 550 0 0 {name=l124 lab=VDD}
T {inverter} 5240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 550 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 5620 520 0 0 {name=l125 lab=SETTLEB}
C {devices/lab_pin.sym} 5620 580 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 5580 550 0 0 {name=l127 lab=SETTLE}
C {devices/lab_pin.sym} 5620 550 0 0 {name=l128 lab=VSS}
T {inverter} 5640 500 0 0 0.2 0.2 {}
T {gate bias} 6000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -200 0 0 {name=MSRC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6020 -230 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 6020 -170 0 0 {name=l130 lab=SF}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l131 lab=BPF}
C {devices/lab_pin.sym} 6020 -200 0 0 {name=l132 lab=VDD}
T {about 10 uA, keeps MF dense while both chains draw} 6040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 0 0 0 {name=MF l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=6.8p as=6.8p pd=40.68u ps=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l133 lab=SF}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l135 lab=X}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l136 lab=SF}
T {follower, draws nothing from X} 6040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 0 0 0 {name=MR1 l=2u w=1.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.374p as=0.374p pd=2.88u ps=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6420 -30 0 0 {name=l137 lab=SF}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l138 lab=N1}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l139 lab=N1}
C {devices/lab_pin.sym} 6420 0 0 0 {name=l140 lab=SF}
T {settle chain, density of MF} 6440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 200 0 0 {name=MR2 l=10u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.8p as=4.1p pd=27.6u ps=30.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6420 170 0 0 {name=l141 lab=N1}
C {devices/lab_pin.sym} 6420 230 0 0 {name=l142 lab=GS}
C {devices/lab_pin.sym} 6380 200 0 0 {name=l143 lab=GS}
C {devices/lab_pin.sym} 6420 200 0 0 {name=l144 lab=N1}
T {replica of MRA, 20 fingers of 1 um} 6440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 400 0 0 {name=MNR l=17u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6420 370 0 0 {name=l145 lab=GS}
C {devices/lab_pin.sym} 6420 430 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 6380 400 0 0 {name=l147 lab=IBF}
C {devices/lab_pin.sym} 6420 400 0 0 {name=l148 lab=VSS}
T {about 0.6 uA, 20 fingers give about 30 nA in MRA, 13 MOhm} 6440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 0 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6820 -30 0 0 {name=l149 lab=SF}
C {devices/lab_pin.sym} 6820 30 0 0 {name=l150 lab=N2}
C {devices/lab_pin.sym} 6780 0 0 0 {name=l151 lab=N2}
C {devices/lab_pin.sym} 6820 0 0 0 {name=l152 lab=SF}
T {normal chain, sets the tens of GOhm in normal mode} 6840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 200 0 0 {name=MR4 l=10u w=5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.1p as=1.1p pd=8.2u ps=8.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6820 170 0 0 {name=l153 lab=N2}
C {devices/lab_pin.sym} 6820 230 0 0 {name=l154 lab=GN}
C {devices/lab_pin.sym} 6780 200 0 0 {name=l155 lab=GN}
C {devices/lab_pin.sym} 6820 200 0 0 {name=l156 lab=N2}
T {replica of MRA, 5 fingers of 1 um} 6840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6800 400 0 0 {name=MNR2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 6820 370 0 0 {name=l157 lab=GN}
C {devices/lab_pin.sym} 6820 430 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 6780 400 0 0 {name=l159 lab=IBF}
C {devices/lab_pin.sym} 6820 400 0 0 {name=l160 lab=VSS}
T {about 30 nA} 6840 350 0 0 0.2 0.2 {}
T {bias filters: the bias noise at the carrier otherwise dominates the CSA output} 7200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 -200 0 0 {name=RFI w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {devices/lab_pin.sym} 7200 -230 0 0 {name=l201 lab=IB}
C {devices/lab_pin.sym} 7200 -170 0 0 {name=l202 lab=IBF}
T {1 MOhm, with MCI a 16 kHz corner} 7230 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 100 0 0 {name=MCI l=20u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
ad=22.8p as=25.8p pd=124.56u ps=145.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 7220 70 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 7220 130 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 7180 100 0 0 {name=l205 lab=IBF}
C {devices/lab_pin.sym} 7220 100 0 0 {name=l206 lab=VSS}
T {about 10 pF, biased like MNB so it stays inverted at every corner} 7250 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7600 -200 0 0 {name=RFP w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {devices/lab_pin.sym} 7600 -230 0 0 {name=l207 lab=BP}
C {devices/lab_pin.sym} 7600 -170 0 0 {name=l208 lab=BPF}
T {1 MOhm} 7630 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 100 0 0 {name=MCP l=20u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X
ad=22.8p as=25.8p pd=124.56u ps=145.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 7620 70 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 7620 130 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 7580 100 0 0 {name=l211 lab=BPF}
C {devices/lab_pin.sym} 7620 100 0 0 {name=l212 lab=VDD}
T {about 10 pF to VDD} 7650 50 0 0 0.2 0.2 {}
