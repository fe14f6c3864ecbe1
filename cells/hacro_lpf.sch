v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 220 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 280 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 340 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MB0 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, 10 uA at 1 um/uA} 240 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 600 200 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 640 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5 uA for the PMOS bias diode} 660 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MB2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=3.4p as=3.4p pd=20.68u ps=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode, 2 um/uA sets every PMOS source} 1080 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MB3 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {3 uA for the PMOS cascode bias} 1500 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {weak diode, PMOS cascode gate} 1920 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MB5 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {3 uA for the NMOS cascode bias} 2340 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 200 0 0 {name=MB6 l=9u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2740 170 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2740 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {weak diode, cascode gate above the sinks' saturation} 2760 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MT l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3160 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3160 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3160 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {tail 8 uA} 3180 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=M1 l=2.5u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=114p as=123p pd=607.6u ps=668.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=tail}
T {1500 um2 for 1/f, rail to rail with MN1 MN2} 240 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 460 0 0 {name=M2 l=2.5u w=600u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=114p as=123p pd=607.6u ps=668.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 600 460 0 0 {name=l38 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=tail}
T {1500 um2 for 1/f, rail to rail with MN1 MN2} 660 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 460 0 0 {name=MTN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l41 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS tail 8 uA} 1080 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 460 0 0 {name=MN1 l=2.5u w=600u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
ad=114p as=123p pd=607.6u ps=668.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1500 um2 for 1/f, takes over above 1.8 V} 1500 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 460 0 0 {name=MN2 l=2.5u w=600u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
ad=114p as=123p pd=607.6u ps=668.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l49 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l50 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l51 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1500 um2 for 1/f, takes over above 1.8 V} 1920 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 460 0 0 {name=MB7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l53 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {4 uA for the sink diode} 2340 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 460 0 0 {name=MB8 l=20u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=5.44p as=5.44p pd=32.68u ps=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2740 430 0 0 {name=l57 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2700 460 0 0 {name=l58 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2740 490 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {sink diode, W/L 0.2 per uA} 2760 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 460 0 0 {name=M5 l=20u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.08p as=10.88p pd=32.76u ps=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3160 430 0 0 {name=l61 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 3120 460 0 0 {name=l62 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 3160 490 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 460 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {sink 8 uA, 640 um2, low gm, 1/f} 3180 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 720 0 0 {name=M6 l=20u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=6.08p as=10.88p pd=32.76u ps=65.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 690 0 0 {name=l65 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 180 720 0 0 {name=l66 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 220 750 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 720 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {sink 8 uA, 640 um2, low gm, 1/f} 240 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 720 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 640 690 0 0 {name=l69 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 750 0 0 {name=l71 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 640 720 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {NMOS cascode} 660 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 720 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l73 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l75 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {NMOS cascode} 1080 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 720 0 0 {name=M9 l=10u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=8.16p as=8.16p pd=48.68u ps=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l77 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l78 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {240 um2, strong inversion for 1/f} 1500 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 720 0 0 {name=M10 l=10u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=8.16p as=8.16p pd=48.68u ps=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l81 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l82 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {240 um2, strong inversion for 1/f} 1920 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 720 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l85 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l87 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l88 sig_type=std_logic lab=ps1}
T {PMOS cascode, own well} 2340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 720 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2740 750 0 0 {name=l89 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2700 720 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2740 690 0 0 {name=l91 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 2740 720 0 0 {name=l92 sig_type=std_logic lab=ps2}
T {PMOS cascode, own well} 2760 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 720 0 0 {name=M13 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3160 690 0 0 {name=l93 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 3120 720 0 0 {name=l94 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3160 750 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 720 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {output driver, 40 uA class A} 3180 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 980 0 0 {name=M14 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
ad=15.2p as=21.2p pd=81.52u ps=122.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l97 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 180 980 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 950 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 980 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {output source 40 uA} 240 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 980 0 0 {name=CC model=cap_cmim w=126.4u l=126.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 0 {name=l101 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l102 sig_type=std_logic lab=cz}
T {Miller 24 pF} 660 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=RZ w=2u l=38.31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l103 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l104 sig_type=std_logic lab=o1}
T {zero nulling 5 kOhm} 1080 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 980 0 0 {name=RLB w=10u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 950 0 0 {name=l105 sig_type=std_logic lab=ao}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l106 sig_type=std_logic lab=OUT}
T {40 Ohm output lead, the loop-break point of amp_loops} 1500 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 980 0 0 {name=RA w=1u l=1238u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l107 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l108 sig_type=std_logic lab=x}
T {0.8 x 400 kOhm, acts as R/d} 1920 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 980 0 0 {name=RB w=1u l=1547u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l109 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l110 sig_type=std_logic lab=y}
T {400 kOhm, the allowed top} 2340 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 980 0 0 {name=CA model=cap_cmim w=354.3u l=354.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 950 0 0 {name=l111 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2720 1010 0 0 {name=l112 sig_type=std_logic lab=OUT}
T {188.3 pF, 2Q/(w0 R)} 2760 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 980 0 0 {name=CB model=cap_cmim w=248u l=248u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3140 950 0 0 {name=l113 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 3140 1010 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {92.3 pF, 1/(2Q w0 R) less the amplifier input} 3180 935 0 0 0.2 0.2 {}
