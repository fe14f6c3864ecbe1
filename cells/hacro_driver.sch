v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=REFP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=REFN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=PLATE1}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=PLATE2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.56p as=5.76p pd=26.28u ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {matched to MN1 at 2.25 V drive, about 2 ns edges into 1.5 pF} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MN1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 2 ns edges into 1.5 pF} 260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MP2 l=0.4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
ad=4.56p as=5.76p pd=26.28u ps=34.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {copy of MP1} 580 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {copy of MN1} 900 -90 0 0 0.2 0.2 {}
