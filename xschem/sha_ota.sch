v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sha_ota.sch   S&H fully differential folded-cascode OTA
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sha_ota} -800 -400 0 0 0.5 0.5 {}
T {The core holds the input pair, the folded cascode, its bias and the replica that sets cmref. The
switched-capacitor CMFB drives the sinks through cmg, and its switches take boosted phases. Until the
bias has settled the hold leaf clamps the outputs to vcm, the inputs to vsum and the CMFB plates to their refresh levels.} -800 -350 0 0 0.25 0.25 {}
C {iopin.sym} -800 -240 0 1 {name=p0 lab=vdd}
C {iopin.sym} -800 -210 0 1 {name=p1 lab=vss}
C {ipin.sym} -800 -180 0 0 {name=p2 lab=inp}
C {ipin.sym} -800 -150 0 0 {name=p3 lab=inn}
C {opin.sym} -800 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -800 -90 0 0 {name=p5 lab=outn}
C {ipin.sym} -800 -60 0 0 {name=p6 lab=ib}
C {ipin.sym} -800 -30 0 0 {name=p7 lab=tap16}
C {ipin.sym} -800 0 0 0 {name=p8 lab=vcm}
C {ipin.sym} -800 30 0 0 {name=p9 lab=cma}
C {ipin.sym} -800 60 0 0 {name=p10 lab=cmb}
C {ipin.sym} -800 90 0 0 {name=p11 lab=run}
C {ipin.sym} -800 120 0 0 {name=p12 lab=vsum}

T {core, bias and replica} -80 -200 0 0 0.25 0.25 {}
C {sha_ota_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} 0 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -60 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 100 0 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 100 40 0 1 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 100 60 0 1 {name=l10 sig_type=std_logic lab=cmref}
N 100 -60 300 -60 {}
N 300 -60 500 -60 {}
N 100 -40 340 -40 {}
N 340 -40 500 -40 {}
C {lab_pin.sym} 300 -60 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 -40 0 1 {name=l12 sig_type=std_logic lab=outn}

T {common-mode feedback} 520 -200 0 0 0.25 0.25 {}
C {sha_ota_cmfb.sym} 600 0 0 0 {name=xcmfb}
C {lab_pin.sym} 600 100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l14 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 500 20 0 0 {name=l15 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 500 40 0 0 {name=l16 sig_type=std_logic lab=gta}
C {lab_pin.sym} 500 60 0 0 {name=l17 sig_type=std_logic lab=gtb}
C {lab_pin.sym} 700 -60 0 1 {name=l18 sig_type=std_logic lab=cms}
C {lab_pin.sym} 700 -40 0 1 {name=l19 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 700 0 0 1 {name=l65 sig_type=std_logic lab=refp}
C {lab_pin.sym} 700 20 0 1 {name=l66 sig_type=std_logic lab=refbp}
C {lab_pin.sym} 700 40 0 1 {name=l67 sig_type=std_logic lab=refn}
C {lab_pin.sym} 700 60 0 1 {name=l68 sig_type=std_logic lab=refbn}

N 700 -60 900 -60 {}
N 900 -60 900 460 {}
N 900 460 700 460 {}
N 700 0 860 0 {}
N 860 0 860 440 {}
N 860 440 700 440 {}
N 700 20 820 20 {}
N 820 20 820 420 {}
N 820 420 700 420 {}
N 700 40 780 40 {}
N 780 40 780 400 {}
N 780 400 700 400 {}
N 700 60 740 60 {}
N 740 60 740 380 {}
N 740 380 700 380 {}

T {output clamps, input precharge and CMFB resets} 520 220 0 0 0.25 0.25 {}
C {sha_ota_hold.sym} 600 400 0 0 {name=xhold}
C {lab_pin.sym} 600 280 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 520 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 340 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 360 0 0 {name=l23 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 500 380 0 0 {name=l24 sig_type=std_logic lab=gth}
C {lab_pin.sym} 500 420 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 440 0 0 {name=l26 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 500 460 0 0 {name=l27 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 700 340 0 1 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 360 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 320 0 0 {name=l69 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 400 0 0 {name=l70 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 500 480 0 0 {name=l71 sig_type=std_logic lab=inn}

T {boosted CMFB and hold phases} 60 160 0 0 0.25 0.25 {}
C {ota_booster.sym} 200 300 0 0 {name=xboost_a}
C {lab_pin.sym} 200 240 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 360 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 280 0 0 {name=l32 sig_type=std_logic lab=pha}
C {lab_pin.sym} 120 300 0 0 {name=l33 sig_type=std_logic lab=phab}
C {lab_pin.sym} 120 320 0 0 {name=l34 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 280 300 0 1 {name=l35 sig_type=std_logic lab=gta}
C {ota_booster.sym} 200 480 0 0 {name=xboost_b}
C {lab_pin.sym} 200 420 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 540 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 460 0 0 {name=l38 sig_type=std_logic lab=phb}
C {lab_pin.sym} 120 480 0 0 {name=l39 sig_type=std_logic lab=phbb}
C {lab_pin.sym} 120 500 0 0 {name=l40 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 280 480 0 1 {name=l41 sig_type=std_logic lab=gtb}
C {ota_booster.sym} 200 660 0 0 {name=xboost_h}
C {lab_pin.sym} 200 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 720 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 640 0 0 {name=l44 sig_type=std_logic lab=hact}
C {lab_pin.sym} 120 660 0 0 {name=l45 sig_type=std_logic lab=hactb}
C {lab_pin.sym} 120 680 0 0 {name=l46 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 280 660 0 1 {name=l47 sig_type=std_logic lab=gth}

T {phases, start-up and power-down} -400 320 0 0 0.25 0.25 {}
C {sha_ota_run.sym} -300 500 0 0 {name=xrun}
C {lab_pin.sym} -300 380 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 620 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 440 0 0 {name=l50 sig_type=std_logic lab=ib}
C {lab_pin.sym} -400 460 0 0 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} -400 480 0 0 {name=l52 sig_type=std_logic lab=cma}
C {lab_pin.sym} -400 500 0 0 {name=l53 sig_type=std_logic lab=cmb}
C {lab_pin.sym} -400 540 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -400 560 0 0 {name=l55 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -400 580 0 0 {name=l56 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -200 420 0 1 {name=l57 sig_type=std_logic lab=pha}
C {lab_pin.sym} -200 440 0 1 {name=l58 sig_type=std_logic lab=phab}
C {lab_pin.sym} -200 460 0 1 {name=l59 sig_type=std_logic lab=phb}
C {lab_pin.sym} -200 480 0 1 {name=l60 sig_type=std_logic lab=phbb}
C {lab_pin.sym} -200 520 0 1 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} -200 540 0 1 {name=l62 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -200 560 0 1 {name=l63 sig_type=std_logic lab=hact}
C {lab_pin.sym} -200 580 0 1 {name=l64 sig_type=std_logic lab=hactb}

T {wire load estimates} -800 840 0 0 0.25 0.25 {}
C {capa.sym} -760 920 0 0 {name=Cw_inp m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} -760 890 0 0 {name=lw_inp_p lab=inp}
C {lab_pin.sym} -760 950 0 0 {name=lw_inp_m lab=vss}
C {capa.sym} -640 920 0 0 {name=Cw_inn m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} -640 890 0 0 {name=lw_inn_p lab=inn}
C {lab_pin.sym} -640 950 0 0 {name=lw_inn_m lab=vss}
C {capa.sym} -520 920 0 0 {name=Cw_outp m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} -520 890 0 0 {name=lw_outp_p lab=outp}
C {lab_pin.sym} -520 950 0 0 {name=lw_outp_m lab=vss}
C {capa.sym} -400 920 0 0 {name=Cw_outn m=1 value=20f device="wire load estimate"}
C {lab_pin.sym} -400 890 0 0 {name=lw_outn_p lab=outn}
C {lab_pin.sym} -400 950 0 0 {name=lw_outn_m lab=vss}
C {capa.sym} -280 920 0 0 {name=Cw_ib m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} -280 890 0 0 {name=lw_ib_p lab=ib}
C {lab_pin.sym} -280 950 0 0 {name=lw_ib_m lab=vss}
C {capa.sym} -160 920 0 0 {name=Cw_tap16 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} -160 890 0 0 {name=lw_tap16_p lab=tap16}
C {lab_pin.sym} -160 950 0 0 {name=lw_tap16_m lab=vss}
C {capa.sym} -40 920 0 0 {name=Cw_cma m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} -40 890 0 0 {name=lw_cma_p lab=cma}
C {lab_pin.sym} -40 950 0 0 {name=lw_cma_m lab=vss}
C {capa.sym} 80 920 0 0 {name=Cw_cmb m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 80 890 0 0 {name=lw_cmb_p lab=cmb}
C {lab_pin.sym} 80 950 0 0 {name=lw_cmb_m lab=vss}
C {capa.sym} 200 920 0 0 {name=Cw_run m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 200 890 0 0 {name=lw_run_p lab=run}
C {lab_pin.sym} 200 950 0 0 {name=lw_run_m lab=vss}
