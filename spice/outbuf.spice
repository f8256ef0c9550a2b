* Two-input XOR of the phase tree. Static CMOS with its own input inverters, so every
* gate of the tree loads a phase equally and has the same delay.
.subckt outbuf_xor a b y vdda vss

* INPUT INVERTERS
XMai ab a vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; twice the NMOS for a mid-supply threshold
XMan ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; minimum load on the phase
XMbi bb b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; as XMai
XMbn bb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; as XMan

* PULL-UP, CONDUCTS FOR a XOR b
XMpu1 pu a vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1  ; two in series, twice the single PMOS
XMpu2 pu b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1  ; as XMpu1
XMpu3 y ab pu vdda sg13_lv_pmos w=1.2u l=0.13u ng=1    ; as XMpu1
XMpu4 y bb pu vdda sg13_lv_pmos w=1.2u l=0.13u ng=1    ; as XMpu1

* PULL-DOWN, CONDUCTS FOR a XNOR b
XMpd1 y a na vss sg13_lv_nmos w=0.6u l=0.13u ng=1      ; two in series, half the pull-up width
XMpd2 na b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; as XMpd1
XMpd3 y ab nb vss sg13_lv_nmos w=0.6u l=0.13u ng=1     ; as XMpd1
XMpd4 nb bb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; as XMpd1

.ends outbuf_xor

.subckt outbuf vdda vss en ph1 ph2 ph3 ph4 ph5 out ring_en

* PHASE TREE
* Three XOR levels on every path. ph5 passes two XORs with a grounded input, so its
* edges see the same delay as the others.
Xx12 ph1 ph2 s12 vdda vss outbuf_xor
Xx34 ph3 ph4 s34 vdda vss outbuf_xor
Xx5a ph5 vss s5a vdda vss outbuf_xor
Xx14 s12 s34 s14 vdda vss outbuf_xor
Xx5b s5a vss s5b vdda vss outbuf_xor
Xxall s14 s5b ring_clk vdda vss outbuf_xor

* CLOCK INVERSE FOR THE LATCH
XMcp ring_clk_b ring_clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; light, drives one gate of the latch
XMcn ring_clk_b ring_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; half of the PMOS

* GATE LATCH, OPEN WHILE THE RING CLOCK IS LOW
XMtn en ring_clk_b latch vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; passes en while ring_clk is low
XMtp en ring_clk latch vdda sg13_lv_pmos w=1.2u l=0.13u ng=1    ; PMOS half of the gate
XMlp latch_b latch vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; latch node inverter
XMln latch_b latch vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; half of the PMOS
XMkp latch latch_b vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1      ; weak keeper, the open gate overrides it
XMkn latch latch_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1        ; weak keeper, the open gate overrides it

* RING ENABLE DRIVER
XMep ring_en latch_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1   ; drives the ring's reset gates
XMen ring_en latch_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; half of the PMOS

* GATED CLOCK
XMgp1 nx ring_clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; NAND of the ring clock and ring_en
XMgp2 nx ring_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1    ; as XMgp1
XMgn1 nx ring_clk gm vss sg13_lv_nmos w=0.6u l=0.13u ng=1      ; doubled for the series stack
XMgn2 gm ring_en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1      ; as XMgn1

* CLOCK DRIVER
XMdp out nx vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1   ; sharp edge into a kit buffer and wire
XMdn out nx vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; half of the PMOS for equal edges

* WIRE ESTIMATES
Cw_tree ring_clk vss 2f
Cw_en en vss 2f
Cw_ren ring_en vss 8f    ; route to the five ring reset gates and the enable gate
Cw_out out vss 5f        ; route to the counter clock pin

.ends outbuf
