* Five-stage ratiometric ring, each node a cap_cmim ramped by a steered starve current

.subckt vco_stage vdda vss vbp vbpc vbnl vbnc g c q ph o

* P RAMP SOURCE
XMp sp1 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   ; P unit, I_b/2 as in the vbp diode
XMpc sp vbpc sp1 vdda sg13_lv_pmos w=4u l=1u ng=1   ; cascode, current flat up to 0.6 VDD
XMpw c g sp vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; steers the P current onto the node
XMpd vss gb sp vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; dump, same size so sp keeps its level

* N RAMP SOURCE
XMn sn1 vbnl vss vss sg13_lv_nmos w=2u l=1u ng=1   ; N unit, copy of the local diode
XMnc sn vbnc sn1 vss sg13_lv_nmos w=2u l=1u ng=1   ; cascode, same V_DS as the local diode
XMnw c g sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; steers the N current off the node
XMnd vdda gb sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; dump, same size so sn keeps its level

* DUMP DRIVE
* gb follows g one gate later, so each switch leaves the node before its dump closes.
XMbp gb g vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; light, only the two dumps
XMbn gb g vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; half of the dump driver

* RAMP NODE
XCl c vss cap_cmim w=3.2u l=3.2u   ; C_L, 15.6 fF with its edge, sets the clock near 210 MHz at typ

* RESTORE
* The first inverter is starved at I_b/4. Its supply slope cancels that of the voltage-mode
* lag, so the restore delay tracks the ramp over supply at typ.
XMrp ra vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1   ; I_b/4 starve
XMrs o c ra vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; light load on the ramp node
XMrt o c rb vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; half of the PMOS, threshold near VDD/2
XMrn rb vbnl vss vss sg13_lv_nmos w=1u l=1u ng=1   ; I_b/4 starve
XMqp q o vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; drives the next stage's switches
XMqn q o vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; half of the PMOS
XMhp ph o vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; phase output, same load on o as q
XMhn ph o vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; half of the PMOS

.ends vco_stage

.subckt vco_bias vdda vss vbp vbn vbpc vbnl vbnc

* LOCAL N DIODE
* The N units copy a P unit through a diode that has their own cascode, so falling and
* rising ramps match. The vbn diode sits at a V_DS near 0.42 V, which the N cascodes cannot
* leave at 1.08 V.
XMlp lp1 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   ; P unit, as on the stages
XMlpc vbnl vbpc lp1 vdda sg13_lv_pmos w=4u l=1u ng=1   ; cascode, as on the stages
XMlnc vbnl vbnc ln1 vss sg13_lv_nmos w=2u l=1u ng=1   ; cascode, as on the stages
XMln ln1 vbnl vss vss sg13_lv_nmos w=2u l=1u ng=1   ; N unit, diode through its cascode

* CASCODE GATES
* Both are fed from the port lines, never from vbnl, so there is no state without current.
XMgn vbpc vbn vss vss sg13_lv_nmos w=1u l=1u ng=1   ; about I_b/4 from the vbn line
XMgp vbpc vbpc vdda vdda sg13_lv_pmos w=0.5u l=3u ng=1   ; low density, P unit V_SD 0.3 to 0.5 V
XMhp vbnc vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1   ; I_b/4
XMhn vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=4u ng=1   ; low density, N unit V_DS 0.2 to 0.4 V

.ends vco_bias

.subckt vco vdda vss en vbp vbn ph1 ph2 ph3 ph4 ph5

* ENABLE
XMep enb en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1   ; drives five reset gates
XMen enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; half of the PMOS

* BIAS
Xbias vdda vss vbp vbn vbpc vbnl vbnc vco_bias

* STAGES
* Each stage inverts, since the restore has two inversions, so the five stages close the ring.
X1 vdda vss vbp vbpc vbnl vbnc q5 c1 q1 ph1 o1 vco_stage
X2 vdda vss vbp vbpc vbnl vbnc q1 c2 q2 ph2 o2 vco_stage
X3 vdda vss vbp vbpc vbnl vbnc q2 c3 q3 ph3 o3 vco_stage
X4 vdda vss vbp vbpc vbnl vbnc q3 c4 q4 ph4 o4 vco_stage
X5 vdda vss vbp vbpc vbnl vbnc q4 c5 q5 ph5 o5 vco_stage

* RESET
* While en is low the nodes sit at 0 1 0 1 0. Stage 1 is then the one about to rise, and its
* reset device holds it against the full starve current.
XMr1 c1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; under 60 mV against I_b/2 at fast
XMr2 c2 en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; holds a node already high
XMr3 c3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; holds a node already low
XMr4 c4 en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; holds a node already high
XMr5 c5 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; holds a node already low
* The starved restore has no current while the bias is off, so its output is reset too.
* Left floating, it set the phases at random and put 0.2 ns pulses on the clock at start.
XMo1 o1 en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; restore output of a low node, high
XMo2 o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; restore output of a high node, low
XMo3 o3 en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; as XMo1
XMo4 o4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as XMo2
XMo5 o5 en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1   ; as XMo1

.ends vco
