v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BIASOK}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=DP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=DN}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=SETTLE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPin l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input buffer, 5 ns bench edges} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNin l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input buffer, 5 ns bench edges} 260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNtgb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {always on, stands in for one inverter delay} 580 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPtgb l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {always on, stands in for one inverter delay} 900 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MPa1 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {matched to the transmission gate} 1220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNa1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched to the transmission gate} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPb2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {second stage} 1860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MNb2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {second stage} 2180 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MPa2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {second stage} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=MNa2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 210 0 0 {name=l37 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 300 240 0 0 {name=l38 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 340 270 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {second stage} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MPb3 l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.6p as=3.6p pd=21.44u ps=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 210 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 240 0 0 {name=l42 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 660 270 0 0 {name=l43 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {drives the plate driver gates, about 100 fF} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=MNb3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.14p as=2.04p pd=6.76u ps=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 210 0 0 {name=l45 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 940 240 0 0 {name=l46 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 980 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {drives the plate driver gates, about 100 fF} 900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MPa3 l=0.4u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.6p as=3.6p pd=21.44u ps=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l50 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l51 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {drives the plate driver gates, about 100 fF} 1220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=MNa3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.14p as=2.04p pd=6.76u ps=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l53 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l54 sig_type=std_logic lab=na2}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {drives the plate driver gates, about 100 fF} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 240 0 0 {name=MPdn l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l58 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l59 sig_type=std_logic lab=drn}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {drives the RC, small against the resistor} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 240 0 0 {name=MNdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 210 0 0 {name=l61 sig_type=std_logic lab=drn}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l62 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {drives the RC, small against the resistor} 2180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=Rn w=0.5e-6 l=57.5e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l65 sig_type=std_logic lab=drn}
C {devices/lab_pin.sym} 0 510 0 0 {name=l66 sig_type=std_logic lab=rcn}
T {about 300 kOhm, sets the blanking with C} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=Cn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l67 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 320 510 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {2 pF, RC about 600 ns, 395 ns to the threshold} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MRn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 450 0 0 {name=l69 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 620 480 0 0 {name=l70 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 660 510 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {empties the RC at once after the window} 580 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 480 0 0 {name=MPtn l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 450 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 480 0 0 {name=l74 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 980 510 0 0 {name=l75 sig_type=std_logic lab=deln}
C {devices/lab_pin.sym} 980 480 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {threshold near VDD/2, long L limits crowbar} 900 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MNtn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l77 sig_type=std_logic lab=deln}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l78 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {threshold near VDD/2, long L limits crowbar} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=MPun l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l82 sig_type=std_logic lab=deln}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l83 sig_type=std_logic lab=dlbn}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {sharpens the slow edge} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 480 0 0 {name=MNun l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l85 sig_type=std_logic lab=dlbn}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l86 sig_type=std_logic lab=deln}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {sharpens the slow edge} 1860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 480 0 0 {name=MPvn l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 450 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l90 sig_type=std_logic lab=dlbn}
C {devices/lab_pin.sym} 2260 510 0 0 {name=l91 sig_type=std_logic lab=dlyn}
C {devices/lab_pin.sym} 2260 480 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {restores polarity} 2180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MNvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 690 0 0 {name=l93 sig_type=std_logic lab=dlyn}
C {devices/lab_pin.sym} -20 720 0 0 {name=l94 sig_type=std_logic lab=dlbn}
C {devices/lab_pin.sym} 20 750 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {restores polarity} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 720 0 0 {name=MPdp l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 690 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 720 0 0 {name=l98 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 340 750 0 0 {name=l99 sig_type=std_logic lab=drp}
C {devices/lab_pin.sym} 340 720 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {drives the RC, small against the resistor} 260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 720 0 0 {name=MNdp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 690 0 0 {name=l101 sig_type=std_logic lab=drp}
C {devices/lab_pin.sym} 620 720 0 0 {name=l102 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 660 750 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 720 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {drives the RC, small against the resistor} 580 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 720 0 0 {name=Rp w=0.5e-6 l=57.5e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 960 690 0 0 {name=l105 sig_type=std_logic lab=drp}
C {devices/lab_pin.sym} 960 750 0 0 {name=l106 sig_type=std_logic lab=rcp}
T {about 300 kOhm, sets the blanking with C} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 720 0 0 {name=Cp model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l107 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {2 pF, RC about 600 ns, 395 ns to the threshold} 1220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 720 0 0 {name=MRp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l109 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l110 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {empties the RC at once after the window} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 720 0 0 {name=MPtp l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l114 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l115 sig_type=std_logic lab=delp}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {threshold near VDD/2, long L limits crowbar} 1860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 720 0 0 {name=MNtp l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 690 0 0 {name=l117 sig_type=std_logic lab=delp}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l118 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 2260 750 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 720 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {threshold near VDD/2, long L limits crowbar} 2180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPup l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 930 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l122 sig_type=std_logic lab=delp}
C {devices/lab_pin.sym} 20 990 0 0 {name=l123 sig_type=std_logic lab=dlbp}
C {devices/lab_pin.sym} 20 960 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {sharpens the slow edge} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 960 0 0 {name=MNup l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 930 0 0 {name=l125 sig_type=std_logic lab=dlbp}
C {devices/lab_pin.sym} 300 960 0 0 {name=l126 sig_type=std_logic lab=delp}
C {devices/lab_pin.sym} 340 990 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 960 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {sharpens the slow edge} 260 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 960 0 0 {name=MPvp l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 930 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 960 0 0 {name=l130 sig_type=std_logic lab=dlbp}
C {devices/lab_pin.sym} 660 990 0 0 {name=l131 sig_type=std_logic lab=dlyp}
C {devices/lab_pin.sym} 660 960 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {restores polarity} 580 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 960 0 0 {name=MNvp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 930 0 0 {name=l133 sig_type=std_logic lab=dlyp}
C {devices/lab_pin.sym} 940 960 0 0 {name=l134 sig_type=std_logic lab=dlbp}
C {devices/lab_pin.sym} 980 990 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 960 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {restores polarity} 900 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 960 0 0 {name=MPdna l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l137 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l138 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l139 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {drives 50 fF switch gates} 1220 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 960 0 0 {name=MPdnb l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l142 sig_type=std_logic lab=dlyn}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l143 sig_type=std_logic lab=dn_x}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {drives 50 fF switch gates} 1540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 960 0 0 {name=MNdna l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 930 0 0 {name=l145 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l146 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1940 990 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {drives 50 fF switch gates} 1860 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 960 0 0 {name=MNdnb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 930 0 0 {name=l149 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2220 960 0 0 {name=l150 sig_type=std_logic lab=dlyn}
C {devices/lab_pin.sym} 2260 990 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 960 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {drives 50 fF switch gates} 2180 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPdpa l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l153 sig_type=std_logic lab=dp_x}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l154 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l155 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {drives 50 fF switch gates} -60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MPdpb l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l158 sig_type=std_logic lab=dlyp}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l159 sig_type=std_logic lab=dp_x}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {drives 50 fF switch gates} 260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=MNdpa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l161 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l162 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {drives 50 fF switch gates} 580 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MNdpb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l165 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l166 sig_type=std_logic lab=dlyp}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {drives 50 fF switch gates} 900 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1200 0 0 {name=RT1 w=0.5e-6 l=45.5e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l170 sig_type=std_logic lab=sgt}
T {divider top, trip near 2.7 V} 1220 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RT2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l171 sig_type=std_logic lab=sgt}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l172 sig_type=std_logic lab=sgx}
T {hysteresis segment, shorted once VDD is good} 1540 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1200 0 0 {name=MHY l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 1170 0 0 {name=l173 sig_type=std_logic lab=sgt}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l174 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l175 sig_type=std_logic lab=sgx}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {switch only} 1860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1200 0 0 {name=RB w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=17 m=1}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=l177 sig_type=std_logic lab=sgx}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {divider bottom, about 370 kOhm} 2180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CSG model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l179 sig_type=std_logic lab=sgx}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {about 100 fF, slows the hysteresis snap to some 20 ns} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1440 0 0 {name=RL w=0.5e-6 l=50e-6 model=rppd body=VSS spiceprefix=X b=19 m=1}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l182 sig_type=std_logic lab=sgy}
T {load, about 2.5 uA at the trip} 260 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1440 0 0 {name=MSG l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l183 sig_type=std_logic lab=sgy}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l184 sig_type=std_logic lab=sgx}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {W/L 1/16 puts 2.5 uA at the zero-TC point, gate near 1.5 V} 580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1440 0 0 {name=MPsg1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l188 sig_type=std_logic lab=sgy}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l189 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 980 1440 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {long L, the input moves slowly} 900 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1440 0 0 {name=MNsg1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l191 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1260 1440 0 0 {name=l192 sig_type=std_logic lab=sgy}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1440 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {long L, the input moves slowly} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1440 0 0 {name=MPsg2 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l196 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l197 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {minimum logic} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1440 0 0 {name=MNsg2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 1410 0 0 {name=l199 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1900 1440 0 0 {name=l200 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 1940 1470 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1440 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {minimum logic} 1860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1440 0 0 {name=MPpora l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 1410 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1440 0 0 {name=l204 sig_type=std_logic lab=BIASOK}
C {devices/lab_pin.sym} 2260 1470 0 0 {name=l205 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2260 1440 0 0 {name=l206 sig_type=std_logic lab=VDD}
T {minimum logic} 2180 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=MPporb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l208 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l209 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {minimum logic} -60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1680 0 0 {name=MNpora l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l211 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l212 sig_type=std_logic lab=BIASOK}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l213 sig_type=std_logic lab=por_x}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {minimum logic} 260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1680 0 0 {name=MNporb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l215 sig_type=std_logic lab=por_x}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l216 sig_type=std_logic lab=sg}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {minimum logic} 580 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1680 0 0 {name=MPrstb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l220 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l221 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {minimum logic} 900 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1680 0 0 {name=MNrstb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l223 sig_type=std_logic lab=rstn}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l224 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {minimum logic} 1220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1680 0 0 {name=MPcharge l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l228 sig_type=std_logic lab=dlyp}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l229 sig_type=std_logic lab=packet}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {fills the packet while DP is open, dlyp is its low-active enable} 1540 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1680 0 0 {name=MNshare l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 1650 0 0 {name=l231 sig_type=std_logic lab=packet}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l232 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1940 1710 0 0 {name=l233 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {small, its channel charge lands on the count} 1860 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1680 0 0 {name=MNclear l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 1650 0 0 {name=l235 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 2220 1680 0 0 {name=l236 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2260 1710 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 1680 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {twice MNshare, its leakage holds the count down while CLK is stopped} 2180 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MPhold l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l240 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l241 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {weak, MNclear must win at reset} -60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1920 0 0 {name=MPdet l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 1890 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l244 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l245 sig_type=std_logic lab=countb}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {threshold near VDD/2, long L limits crowbar while the count climbs} 260 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1920 0 0 {name=MNdet l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 1890 0 0 {name=l247 sig_type=std_logic lab=countb}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l248 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1920 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {threshold near VDD/2, long L limits crowbar while the count climbs} 580 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1920 0 0 {name=MPdone l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 1890 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l252 sig_type=std_logic lab=countb}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l253 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {minimum logic, keeps MPhold off until the trip} 900 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1920 0 0 {name=MNdone l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 1890 0 0 {name=l255 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1260 1920 0 0 {name=l256 sig_type=std_logic lab=countb}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1920 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {minimum logic, keeps MPhold off until the trip} 1220 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1920 0 0 {name=MPset l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l260 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l261 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l262 sig_type=std_logic lab=VDD}
T {drives the pseudo-resistor gate bias} 1540 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1920 0 0 {name=MNset l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 1890 0 0 {name=l263 sig_type=std_logic lab=SETTLE}
C {devices/lab_pin.sym} 1900 1920 0 0 {name=l264 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1940 1950 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1920 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {drives the pseudo-resistor gate bias} 1860 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1920 0 0 {name=Cpacket model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1890 0 0 {name=l267 sig_type=std_logic lab=packet}
C {devices/lab_pin.sym} 2240 1950 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {about 55 fF, one packet per carrier period} 2180 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2160 0 0 {name=Ccount model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l269 sig_type=std_logic lab=count}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {about 4.5 pF, the ratio to Cpacket sets the count} -60 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2160 0 0 {name=Rrel w=0.5e-6 l=57.5e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l271 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 320 2190 0 0 {name=l272 sig_type=std_logic lab=release}
T {the blanking's RC again, moves the release to mid half period} 260 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2160 0 0 {name=Crel model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 2130 0 0 {name=l273 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 640 2190 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {2.9 pF, SETTLE falls about 0.6 us after the trip} 580 2070 0 0 0.2 0.2 {}
