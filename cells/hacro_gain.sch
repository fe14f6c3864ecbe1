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
C {devices/ipin.sym} -400 340 0 0 {name=p5 lab=VCM}
C {devices/opin.sym} -400 400 0 0 {name=p6 lab=OUT}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MT l=2u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
ad=22.8p as=28.8p pd=122.28u ps=162.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3160 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3160 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3160 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {tail 60 uA} 3180 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=M1 l=1u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=76p as=82p pd=407.6u ps=448.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=tail}
T {gm/Id about 16 for low white noise} 240 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 460 0 0 {name=M2 l=1u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=76p as=82p pd=407.6u ps=448.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 600 460 0 0 {name=l38 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=tail}
T {gm/Id about 16 for low white noise} 660 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 460 0 0 {name=MB7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {4 uA for the sink diode} 1080 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 460 0 0 {name=MB8 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.088p as=1.088p pd=7.08u ps=7.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l46 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {sink diode, W/L 0.2 per uA} 1500 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 460 0 0 {name=M5 l=4u w=49.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=9.424p as=16.864p pd=50.36u ps=100.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l49 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l50 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 460 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sink 62 uA, 198 um2, strong inversion, low gm for noise} 1920 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 460 0 0 {name=M6 l=4u w=49.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=9.424p as=16.864p pd=50.36u ps=100.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l53 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l54 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2320 490 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 460 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {sink 62 uA, 198 um2, strong inversion, low gm for noise} 2340 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 460 0 0 {name=M7 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=10.88p as=10.88p pd=64.68u ps=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2740 430 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2700 460 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2740 490 0 0 {name=l59 sig_type=std_logic lab=fn1}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS cascode} 2760 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 460 0 0 {name=M8 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
ad=10.88p as=10.88p pd=64.68u ps=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3160 430 0 0 {name=l61 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3120 460 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3160 490 0 0 {name=l63 sig_type=std_logic lab=fn2}
C {devices/lab_pin.sym} 3160 460 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NMOS cascode} 3180 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=M9 l=2u w=64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=21.76p as=21.76p pd=128.7u ps=128.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 750 0 0 {name=l65 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 180 720 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 220 690 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 720 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {top mirror 32 uA} 240 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 720 0 0 {name=M10 l=2u w=64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=21.76p as=21.76p pd=128.7u ps=128.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 640 750 0 0 {name=l69 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 600 720 0 0 {name=l70 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 640 690 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 720 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {top mirror 32 uA} 660 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=M11 l=1u w=64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=21.76p as=21.76p pd=128.7u ps=128.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l73 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l75 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l76 sig_type=std_logic lab=ps1}
T {PMOS cascode, own well} 1080 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 720 0 0 {name=M12 l=1u w=64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
ad=21.76p as=21.76p pd=128.7u ps=128.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l77 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l79 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l80 sig_type=std_logic lab=ps2}
T {PMOS cascode, own well} 1500 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 720 0 0 {name=M13 l=1u w=48u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
ad=10.56p as=10.56p pd=59.8u ps=59.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l82 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {output driver, class A} 1920 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 720 0 0 {name=M14 l=2u w=380u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
ad=72.2p as=77.9p pd=387.6u ps=426.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 690 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {output source 190 uA, room above full scale at ss_cold into R1, R2 and the inverter} 2340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 720 0 0 {name=CC model=cap_cmim w=44.67u l=44.67u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 690 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l90 sig_type=std_logic lab=cz}
T {Miller 3 pF} 2760 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3140 720 0 0 {name=RZ w=2u l=8.988u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3140 690 0 0 {name=l91 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 3140 750 0 0 {name=l92 sig_type=std_logic lab=o1}
T {zero nulling 1.2 kOhm} 3180 675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 980 0 0 {name=RLB w=10u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l93 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l94 sig_type=std_logic lab=g1}
T {40 Ohm gate lead, the loop-break point of amp_loops} 240 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 980 0 0 {name=R2A w=44u l=844.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 950 0 0 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l96 sig_type=std_logic lab=r2a}
T {R2 unit 5 kOhm, its area holds R2/R1 to 0.03% at 3 sigma} 660 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=R2B w=44u l=844.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l97 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l98 sig_type=std_logic lab=r2b}
T {R2 unit 5 kOhm, its area holds R2/R1 to 0.03% at 3 sigma} 1080 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 980 0 0 {name=R2F w=44u l=34.63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 950 0 0 {name=l99 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 1460 1010 0 0 {name=l100 sig_type=std_logic lab=r2c}
T {R2 fine segment, the trim, sets S at tt to 3.5645 mV/fF on the extracted CSA, equal room for ss_cold and ff_hot in the window} 1500 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 980 0 0 {name=R2G w=44u l=49.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l101 sig_type=std_logic lab=r2c}
C {devices/lab_pin.sym} 1880 1010 0 0 {name=l102 sig_type=std_logic lab=fb}
T {R2 segment, equal to R1G} 1920 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 980 0 0 {name=R1A w=44u l=844.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l103 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2300 1010 0 0 {name=l104 sig_type=std_logic lab=r1a}
T {R1 unit, as R2A, noise 7 nV/rtHz with R2} 2340 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 980 0 0 {name=R1G w=44u l=49.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 950 0 0 {name=l105 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 2720 1010 0 0 {name=l106 sig_type=std_logic lab=VCM}
T {R1 segment, equal to R2G and long enough that R2F can trim both ways} 2760 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 980 0 0 {name=C2 model=cap_cmim w=51.64u l=51.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3140 950 0 0 {name=l107 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3140 1010 0 0 {name=l108 sig_type=std_logic lab=OUT}
T {4 pF across R2, holds the loop's phase margin against the 11 pF that R1 and R2 carry to VSS} 3180 935 0 0 0.2 0.2 {}
