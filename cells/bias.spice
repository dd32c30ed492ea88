.subckt bias vdda vssa vbias vcas

* CONSTANT-GM CORE
* Fingered devices carry mult equal to m, so every finger takes its own mismatch draw.
* The core devices are long and deep in strong inversion, so the degeneration drop is about
* 0.17 V and a threshold mismatch of the pair moves the current by little.
XMN1 n1 n1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 7 uA, gm/ID near 5
XMN2 c2 n1 s2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 ; K = 4
XMC pd vcas c2 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the MN2 drain near 0.55 V
XMT s2 vtg vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.29 l=4 ad=0.374 as=0.374 pd=3.16 ps=3.16 ; triode degeneration, about 24 kohm

* TRIODE GATE
* vtg is a short nfet Vgs above an lvt threshold of the triode's length, so the triode
* overdrive (about 0.63 V) does not carry the lvt threshold. The short device gives that
* overdrive a slope of about -0.7 mV/K, which the outer comparators need at -40 C, and
* lifts it by about 30 mV at ss, which holds the current across process.
XMPG vtg pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; one PTAT unit
XMG vtg vtg gm vssa sky130_fd_pr__nfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide for matching, near weak inversion
XMG2 gm gm vssa vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; weak inversion, sits at the triode threshold

* PMOS MIRROR
XMPA qa pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 160 um2 for the mirror ratios
XPCA pd vcp qa vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB qb pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPCB n1 vcp qb vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO qo pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=6 mult=6 ; six core currents to the reference
XPCO vbias vcp qo vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6

* CASCODE GATE
* vcp sits one Vsg of a narrow diode below vdda, so every mirror drain stays about 0.33 V
* below vdda and the ratios do not move with the supply.
XMPC vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; a fifth of a mirror unit
XMNC vcp n1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LOOP PROBE
* A wire everywhere but in the loop-gain testbench, which injects here.
Vloop_gm pg pd 0

* REFERENCE
* XM1 is an exact copy of a comparator tail. XMK holds its drain near 0.14 V, inside the
* range of the tails' common sources.
XMK vbias vbias e vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6 ; weak inversion at 50 uA
XM1 e vbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.29 ps=4.29 ; twelve 4 um fingers, as every tail is drawn
XCD vssa vbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12 ; about 10 pF

* START-UP
* In the zero-current state x is high, and MS and MSC turn the mirror and its cascodes on.
* MSC is needed because vcp carries no current until the core runs. Once it runs, MSN
* sinks the core current and holds both off.
XMSP x vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, below 1 uA
XMSN x n1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS pd x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSC vcp x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PTAT CORE
* A multiplier near weak inversion, about n kT/q ln(8) over RP, 2 uA at 27 C.
XMA g2 g2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 64 um2, its offset sets the vcas spread
XMB h2 g2 r2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
XMBC pd2 vcas h2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the MB drain off vdda
XRP r2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=37
XMPA2 pd2 pd2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; long, for the supply rejection of vcas
XMPB2 g2 pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
Vloop_ptat pg2 pd2 0

* PTAT START-UP
XMSP2 x2 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 x2 g2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2 ; sinks twice the PTAT current
XMS2 pd2 x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PTAT SHARE OF THE REFERENCE
* 6 uA of the 50 uA reference is PTAT. The outermost threshold follows the tail current
* weakly at -40 C and strongly at 105 C, so this share lifts the hot end of the threshold
* scale by about 3% and costs the cold end under 2%.
XMPX vbias pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=3 mult=3

* CASCODE LINE
* vcas = Vbe + 8 Ip R2, which leans by about -0.4 mV/K and stays within 1.26 to 1.34 V.
* The sixty gates kick it at every clock edge, so it is fed with 16 uA from a low R2 and
* decoupled well: 5 mV peak to peak with the array clocking at tt.
XMPV vcas pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8 mult=8 ; 16 uA
XR2 vcas eq vssa sky130_fd_pr__res_high_po w=0.35 l=31.85 ; sets vcas at 1.30 V at tt
XQ vssa vssa eq sky130_fd_pr__pnp_05v5_W0p68L0p68 m=4 mult=4 ; same density as one PNP at 4 uA
XCDC vssa vcas vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 ; about 14 pF

* ESTIMATED WIRING
Cwire_vbias vbias vssa 60f ; line to fifteen comparators
Cwire_vcas vcas vssa 60f ; line to fifteen comparators
Cwire_pg pg vssa 10f
Cwire_pg2 pg2 vssa 10f
.ends
