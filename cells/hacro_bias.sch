v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IB_CSA}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IB_GAIN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IB_DEMOD}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=IB_LPF}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=IB_VCM}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=BIASOK}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit device, Vov near 0.25 V at 10 uA} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
ad=3.04p as=4.24p pd=17.52u ps=26.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 units} 260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=24.5e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sets 10 uA at tt, about 12.7 kOhm} 580 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {long L for output resistance, Vov near 0.25 V} 900 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {copy of MP1} 1220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RSH w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=39 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l19 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {about 1 MOhm, keeps the zero state stable against leakage} 1540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=CP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l22 sig_type=std_logic lab=vp}
T {holds vp at VDD during a fast ramp} 1860 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=CN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l23 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {holds vn at VSS during a fast ramp} 2180 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MO1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=IB_CSA}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {copy of MP2, 10 uA} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 240 0 0 {name=MO2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 210 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 240 0 0 {name=l30 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 340 270 0 0 {name=l31 sig_type=std_logic lab=IB_GAIN}
C {devices/lab_pin.sym} 340 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {copy of MP2, 10 uA} 260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 240 0 0 {name=MO3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 210 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 240 0 0 {name=l34 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 660 270 0 0 {name=l35 sig_type=std_logic lab=IB_DEMOD}
C {devices/lab_pin.sym} 660 240 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {copy of MP2, 10 uA} 580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 240 0 0 {name=MO4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 210 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 240 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 980 270 0 0 {name=l39 sig_type=std_logic lab=IB_LPF}
C {devices/lab_pin.sym} 980 240 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {copy of MP2, 10 uA} 900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 240 0 0 {name=MO5 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l43 sig_type=std_logic lab=IB_VCM}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {copy of MP2, 10 uA} 1220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MS1 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l47 sig_type=std_logic lab=sux}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 240 0 0 {name=MS2 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l49 sig_type=std_logic lab=sux}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l51 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {second half of the weak pull-up} 1860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 240 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2260 210 0 0 {name=l53 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l54 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {pulls su down once vn is up, strong against MS1} 2180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MS4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 450 0 0 {name=l57 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l58 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 510 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {start-up device, pulls vp down while the core is off} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 480 0 0 {name=MK1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.04p as=5.44p pd=16.76u ps=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 450 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 480 0 0 {name=l62 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 340 510 0 0 {name=l63 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 340 480 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {copy of MP2} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 480 0 0 {name=RK w=0.5e-6 l=55e-6 model=rppd body=VSS spiceprefix=X b=11 m=1}
C {devices/lab_pin.sym} 640 450 0 0 {name=l65 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 640 510 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {about 330 kOhm, ok crosses VDD/2 at half the current} 580 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 480 0 0 {name=MPk1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 450 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 480 0 0 {name=l68 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 980 510 0 0 {name=l69 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 980 480 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {long L limits crowbar on the slow edge} 900 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 480 0 0 {name=MNk1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l71 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l72 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {long L limits crowbar on the slow edge} 1220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 480 0 0 {name=MPk2 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l76 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l77 sig_type=std_logic lab=BIASOK}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {output buffer} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 480 0 0 {name=MNk2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l79 sig_type=std_logic lab=BIASOK}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l80 sig_type=std_logic lab=okb}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {output buffer} 1860 390 0 0 0.2 0.2 {}
