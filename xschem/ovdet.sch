v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Overload detector} -560 -220 0 0 0.6 0.6 {}
C {devices/ipin.sym} -500 -100 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -500 -60 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -500 -20 0 0 {name=p3 lab=vicm}
C {devices/ipin.sym} -500 20 0 0 {name=p4 lab=bp}
C {devices/opin.sym} -500 60 0 0 {name=p5 lab=ovl_p}
C {devices/opin.sym} -500 100 0 0 {name=p6 lab=ovl_n}
C {devices/iopin.sym} -500 140 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 180 0 0 {name=p8 lab=vss}
T {Comparator on outp} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MTP l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 uA from bp at the OTA tail density, 0.67 uA/um at L 1u} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 1 {name=l5 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l7 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small gate, 1.4 fF to 2.7 fF on outp over its swing} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {matches M1P, vicm sets the trip point} 1300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=M3P l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 370 0 1 {name=l13 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 100 400 0 0 {name=l14 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 140 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode, L 2u keeps its share of the offset small} 20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=M4P l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 370 0 1 {name=l17 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 740 400 0 0 {name=l18 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 780 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M3P, pulls cp low once outp falls below vicm} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M5P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l21 sig_type=std_logic lab=ovl_p}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l22 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {inverter into the buffer, switching point 0.37 V to 0.45 V} 1300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=M6P l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l25 sig_type=std_logic lab=ovl_p}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l26 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {long pull-up keeps the switching point low} 1940 50 0 0 0.2 0.2 {}
T {Comparator on outn} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 900 0 0 {name=MTN l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 930 0 1 {name=l29 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 100 900 0 0 {name=l30 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 140 870 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 900 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matches MTP} 20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=M1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 930 0 1 {name=l33 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 900 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 870 0 1 {name=l35 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 780 900 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches M1P} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l37 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l38 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l39 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches M2P} 1300 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1300 0 0 {name=M3N l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1270 0 1 {name=l41 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 100 1300 0 0 {name=l42 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 140 1330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches M3P} 20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1300 0 0 {name=M4N l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l45 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l46 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches M4P} 660 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=M5N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l49 sig_type=std_logic lab=ovl_n}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l50 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matches M5P} 1300 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 900 0 0 {name=M6N l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 930 0 1 {name=l53 sig_type=std_logic lab=ovl_n}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l54 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 2060 870 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 900 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches M6P} 1940 950 0 0 0.2 0.2 {}
