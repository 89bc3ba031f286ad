v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {heiboost channel} -720 -260 0 0 0.6 0.6 {}
C {iopin.sym} -700 -180 0 1 {name=p1 lab=IN}
C {iopin.sym} -700 -150 0 1 {name=p2 lab=TEST}
C {iopin.sym} -700 -120 0 1 {name=p3 lab=CSP_OUT}
C {iopin.sym} -700 -90 0 1 {name=p4 lab=TAC_OUT}
C {iopin.sym} -550 -180 0 1 {name=p5 lab=SAT}
C {iopin.sym} -550 -150 0 1 {name=p6 lab=FT_VALID}
C {iopin.sym} -550 -120 0 1 {name=p7 lab=PILEUP}
C {iopin.sym} -400 -180 0 1 {name=p8 lab=IBIAS}
C {iopin.sym} -400 -150 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 -120 0 1 {name=p10 lab=VSS}
C {iopin.sym} -400 -90 0 1 {name=p11 lab=FAST}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=C_TEST
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l61 sig_type=std_logic lab=IN}
C {lab_pin.sym} -200 -120 0 0 {name=l62 sig_type=std_logic lab=TEST}
C {bias.sym} -600 0 0 0 {name=xbias}
C {lab_pin.sym} -720 20 0 0 {name=l101 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -720 40 0 0 {name=l102 sig_type=std_logic lab=PON}
C {lab_pin.sym} -480 20 0 1 {name=l103 sig_type=std_logic lab=IB_CSP}
C {lab_pin.sym} -480 40 0 1 {name=l104 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} -480 60 0 1 {name=l105 sig_type=std_logic lab=IB_TAC}
C {lab_pin.sym} -480 80 0 1 {name=l106 sig_type=std_logic lab=IB_CTL}
C {lab_pin.sym} -480 100 0 1 {name=l107 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} -480 120 0 1 {name=l108 sig_type=std_logic lab=VREF_TAC}
C {lab_pin.sym} -480 140 0 1 {name=l109 sig_type=std_logic lab=VTAC_LOW}
C {lab_pin.sym} -480 160 0 1 {name=l110 sig_type=std_logic lab=VQ_REP}
C {lab_pin.sym} -480 180 0 1 {name=l111 sig_type=std_logic lab=VB_LPF}
C {lab_pin.sym} -480 200 0 1 {name=l112 sig_type=std_logic lab=VSW_FB}
C {lab_pin.sym} -480 220 0 1 {name=l113 sig_type=std_logic lab=VB_FB}
C {lab_pin.sym} -480 240 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 260 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {csp.sym} 0 0 0 0 {name=xcsp}
C {lab_pin.sym} -120 20 0 0 {name=l116 sig_type=std_logic lab=IN}
C {lab_pin.sym} -120 40 0 0 {name=l117 sig_type=std_logic lab=IN}
C {lab_pin.sym} -120 60 0 0 {name=l118 sig_type=std_logic lab=RST}
C {lab_pin.sym} -120 80 0 0 {name=l119 sig_type=std_logic lab=PON}
C {lab_pin.sym} -120 100 0 0 {name=l120 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} -120 120 0 0 {name=l121 sig_type=std_logic lab=VSW_FB}
C {lab_pin.sym} -120 140 0 0 {name=l122 sig_type=std_logic lab=VB_FB}
C {lab_pin.sym} -120 160 0 0 {name=l123 sig_type=std_logic lab=IB_CSP}
C {lab_pin.sym} -120 180 0 0 {name=l137 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 20 0 1 {name=l21 sig_type=std_logic lab=CSP_OUT}
C {lab_pin.sym} 120 40 0 1 {name=l22 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 120 60 0 1 {name=l23 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 120 80 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {comparator.sym} 0 300 0 0 {name=xcmp}
C {lab_pin.sym} -120 320 0 0 {name=l26 sig_type=std_logic lab=CSP_OUT}
C {lab_pin.sym} -120 340 0 0 {name=l27 sig_type=std_logic lab=VQ_REP}
C {lab_pin.sym} -120 360 0 0 {name=l28 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} -120 380 0 0 {name=l138 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 320 0 1 {name=l29 sig_type=std_logic lab=SAT}
C {lab_pin.sym} 120 340 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 360 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {baseline.sym} 500 0 0 0 {name=xbl}
C {lab_pin.sym} 380 20 0 0 {name=l32 sig_type=std_logic lab=CSP_OUT}
C {lab_pin.sym} 380 40 0 0 {name=l33 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 380 60 0 0 {name=l34 sig_type=std_logic lab=XFER}
C {lab_pin.sym} 380 80 0 0 {name=l35 sig_type=std_logic lab=VB_LPF}
C {lab_pin.sym} 620 20 0 1 {name=l36 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 620 40 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 60 0 1 {name=l38 sig_type=std_logic lab=DRIFT}
C {lab_pin.sym} 620 80 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {ctrl.sym} 500 300 0 0 {name=xctl}
C {lab_pin.sym} 380 320 0 0 {name=l124 sig_type=std_logic lab=SAT}
C {lab_pin.sym} 380 340 0 0 {name=l125 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 380 360 0 0 {name=l126 sig_type=std_logic lab=DRIFT}
C {lab_pin.sym} 380 380 0 0 {name=l127 sig_type=std_logic lab=IB_CTL}
C {lab_pin.sym} 380 400 0 0 {name=l139 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 620 320 0 1 {name=l128 sig_type=std_logic lab=RST}
C {lab_pin.sym} 620 340 0 1 {name=l129 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 360 0 1 {name=l130 sig_type=std_logic lab=XFER}
C {lab_pin.sym} 620 380 0 1 {name=l131 sig_type=std_logic lab=TAC_RST}
C {lab_pin.sym} 620 400 0 1 {name=l132 sig_type=std_logic lab=FT_VALID}
C {lab_pin.sym} 620 420 0 1 {name=l133 sig_type=std_logic lab=PILEUP}
C {lab_pin.sym} 620 440 0 1 {name=l134 sig_type=std_logic lab=PON}
C {lab_pin.sym} 620 460 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {tac.sym} 1000 0 0 0 {name=xtac}
C {lab_pin.sym} 880 20 0 0 {name=l53 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 880 40 0 0 {name=l54 sig_type=std_logic lab=TAC_RST}
C {lab_pin.sym} 880 60 0 0 {name=l55 sig_type=std_logic lab=VREF_TAC}
C {lab_pin.sym} 880 80 0 0 {name=l56 sig_type=std_logic lab=VTAC_LOW}
C {lab_pin.sym} 880 100 0 0 {name=l57 sig_type=std_logic lab=IB_TAC}
C {lab_pin.sym} 1120 20 0 1 {name=l58 sig_type=std_logic lab=TAC_OUT}
C {lab_pin.sym} 1120 40 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
