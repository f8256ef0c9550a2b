.subckt bias vdda vss en v23 x div_bot vbp vbn

* ENABLE
XMie_p en_b en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1   $ drives the idle clamps
XMie_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of the en_b inverter

* DIVIDER FOOTER
XMfoot div_bot en vss vss sg13_lv_nmos w=20u l=0.13u ng=1   $ under 60 ohm at slow, 0.03% of 234 kohm

* OTA TAIL
XMtsw tr0 en_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1   $ series switch, small drop at 4 uA
XRt1 tr0 tr1 vss rhigh w=1u l=50u b=0   $ three units, about 3.7 uA at typical
XRt2 tr1 tr2 vss rhigh w=1u l=50u b=0 ; copy of XRt1
XRt3 tr2 nt vss rhigh w=1u l=50u b=0 ; copy of XRt1
XMt0 nt nt vss vss sg13_lv_nmos w=4u l=2u ng=1   $ wide, tail stays saturated near 0.2 V
XMt1 tail nt vss vss sg13_lv_nmos w=4u l=2u ng=1   $ 1:1 copy of the reference
XMtoff nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ idle clamp

* OTA, SYMMETRICAL
* The output rests at the level of the nb diode, and nb is drawn at the current density of the
* pass device. The pass gate therefore sits near the OTA balance at every corner and supply, so
* a gain near 60 holds x within 0.5 mV of v23 with short, fast mirrors.
XM1 pa x tail vss sg13_lv_nmos w=4u l=1u ng=1   $ input pair, moderate inversion
XM2 pb v23 tail vss sg13_lv_nmos w=4u l=1u ng=1   $ matches XM1
XMpa pa pa vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1   $ short, mirror pole above 150 MHz
XMpac g pa vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1   $ matches XMpa
XMpb pb pb vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1   $ matches XMpa
XMpbc nb pb vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1   $ matches XMpa
XMnb nb nb vss vss sg13_lv_nmos w=0.4u l=2u ng=1   $ one tenth of the pass width, same density
XMno g nb vss vss sg13_lv_nmos w=0.4u l=2u ng=1   $ matches XMnb
XMgoff g en_b vss vss sg13_lv_nmos w=0.5u l=2u ng=1   $ idle clamp, long to keep leakage off the OTA output

* PASS AND REPLICA
* Both stacks have a cascode on x, so the pass and replica drains sit at the same voltage and
* the replica copies I_b within 0.3% over supply. A plain replica drain at vbp loses 1 to 2%.
XMpc x x sp vss sg13_lv_nmos w=4u l=1u ng=1   $ cascode as a diode, sets the pass V_DS
XMpass sp g vss vss sg13_lv_nmos w=4u l=2u ng=1   $ sets VDD/3 across R_b
XMrc vbp x sr vss sg13_lv_nmos w=4u l=1u ng=1   $ matches XMpc
XMrep sr g vss vss sg13_lv_nmos w=4u l=2u ng=1   $ copies I_b into the vbp diode
* The comparator's tail follows vbn and kicks v23 through its pair, a second path from g
* back to the OTA. The lead zero of XRz wins that phase back at the same crossover.
XCc gz vss cap_cmim w=19u l=19u   $ dominant pole, 0.54 pF
XRz g gz vss rhigh w=1u l=4u b=0   $ about 6 kohm, zero near 50 MHz, margin over 65 degrees

* VBP DIODE, 2 P UNITS
XMq1 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMq2 vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMvbpoff vbp en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   $ idle clamp to vdda

* VBN DIODE, 2 N UNITS FED FROM A COPY OF VBP
XMk1 vbn vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMk2 vbn vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMn1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1   $ N unit
XMn2 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1   $ N unit
XMvbnoff vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ idle clamp to vss

* BOOST PULSE
* en charges an RC, and pre stays high until it crosses the inverter threshold. The reset
* device empties the RC as soon as en falls, so back-to-back starts get the full pulse.
XMrsw rc0 en_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; RC charge switch, logic size
XRrc rc0 rc vss rhigh w=1u l=50u b=0   $ about 70 kohm
XCrc rc vss cap_cmim w=18u l=18u   $ 0.49 pF, pre lasts about 29 ns at typical
XMrcoff rc en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ fast reset
XMri_p rc_b rc vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter on the RC, logic size
XMri_n rc_b rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter on the RC, logic size
XMna_p1 pre_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   $ pre_b = not (en and rc_b)
XMna_p2 pre_b rc_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; NAND input, as XMna_p1
XMna_n1 pre_b en na vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NAND stack, logic size
XMna_n2 na rc_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NAND stack, logic size
XMpi_p pre pre_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1   $ drives the boost switches
XMpi_n pre pre_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half of the pre driver
* The boost clamps act two gate delays after the boost switches open, so the boost branches
* are already isolated when they are pulled off.
XMpd_p pre_d pre vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; delay inverter, logic size
XMpd_n pre_d pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; delay inverter, logic size
XMpdb_p pre_d_b pre_d vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; delay inverter, logic size
XMpdb_n pre_d_b pre_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; delay inverter, logic size

* PRE-CHARGE PULSE
XMgsw gc0 en_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; RC charge switch, logic size
XRgc gc0 gc vss rhigh w=1u l=50u b=0   $ about 70 kohm
XCgc gc vss cap_cmim w=10u l=10u   $ 0.15 pF, preg lasts about 10 ns at typical
XMgcoff gc en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ fast reset
XMgi_p gc_b gc vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; inverter on the RC, logic size
XMgi_n gc_b gc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverter on the RC, logic size
XMga_p1 preg_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   $ preg_b = not (en and gc_b)
XMga_p2 preg_b gc_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; NAND input, as XMga_p1
XMga_n1 preg_b en ga vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NAND stack, logic size
XMga_n2 ga gc_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NAND stack, logic size
XMgp_p preg preg_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ; preg driver, logic size
XMgp_n preg preg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; preg driver, logic size

* PASS GATE PRE-CHARGE
* Eight pass copies as a diode at about I_b each put g within a few mV of its settled level.
* preg ends well before pre, so the loop trims g while the boosted lines still follow it.
XMdsw dr0 preg_b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1   $ under 10 mV drop at 190 uA

XRd1 dr0 pd vss rhigh w=2u l=28u b=0   $ five R_b units in parallel, 3.9 kohm
XRd2 dr0 pd vss rhigh w=2u l=28u b=0 ; copy of XRd1
XRd3 dr0 pd vss rhigh w=2u l=28u b=0 ; copy of XRd1
XRd4 dr0 pd vss rhigh w=2u l=28u b=0 ; copy of XRd1
XRd5 dr0 pd vss rhigh w=2u l=28u b=0 ; copy of XRd1
XMd1 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1   $ pass copy
XMd2 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd3 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd4 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd5 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd6 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd7 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMd8 pd pd vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMd1
XMtg pd preg g vss sg13_lv_nmos w=8u l=0.5u ng=1   $ NMOS alone, g is near 0.5 V

* BOOST BRANCHES
* During pre, seven more replica stacks feed a diode of 14 P units on bq, and bq is joined to
* vbp. Six P copies on bq feed six N units on bn, joined to vbn. Current and diode width grow
* together, so bq equals vbp and bn equals vbn at all times, and the switches open with no
* current step. The boost stacks are switched at their gates (gb, bxg) and not at g or x: a
* stack left idle on g with its channel in triode pulled g down by 50 mV when pre ended.
XMgbs g pre gb vss sg13_lv_nmos w=1u l=0.5u ng=1   $ joins the boost gates to g
XMgbp g pre_b gb vdda sg13_lv_pmos w=2u l=0.5u ng=1 ; transmission gate with XMgbs, PMOS twice as wide
XMgboff gb pre_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ delayed clamp
XMbxp x pre_b bxg vdda sg13_lv_pmos w=2u l=0.13u ng=1   $ cascode gate to x during pre
XMbxoff bxg pre_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ an idle cascode on x costs 10 degrees
XMbc bq bxg bb vss sg13_lv_nmos w=28u l=1u ng=1   $ seven XMrc widths at seven times I_b
XMbr1 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1   $ replica copy
XMbr2 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbr3 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbr4 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbr5 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbr6 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbr7 bb gb vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of XMbr1
XMbq1 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMbq2 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq3 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq4 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq5 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq6 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq7 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq8 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq9 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq10 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq11 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq12 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq13 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbq14 bq bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbq1
XMbqs_n bq pre vbp vss sg13_lv_nmos w=4u l=0.13u ng=1   $ joins bq to vbp
XMbqs_p bq pre_b vbp vdda sg13_lv_pmos w=8u l=0.13u ng=1 ; transmission gate with XMbqs_n, PMOS twice as wide
XMbqoff bq pre_d_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   $ delayed clamp, also stops the bn branch
XMbk1 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1   $ P unit
XMbk2 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbk1
XMbk3 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbk1
XMbk4 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbk1
XMbk5 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbk1
XMbk6 bn bq vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; copy of XMbk1
XMbn1 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1   $ N unit
XMbn2 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; copy of XMbn1
XMbn3 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; copy of XMbn1
XMbn4 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; copy of XMbn1
XMbn5 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; copy of XMbn1
XMbn6 bn bn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; copy of XMbn1
XMbns_n bn pre vbn vss sg13_lv_nmos w=4u l=0.13u ng=1   $ joins bn to vbn
XMbns_p bn pre_b vbn vdda sg13_lv_pmos w=8u l=0.13u ng=1 ; transmission gate with XMbns_n, PMOS twice as wide

* LEAKAGE DUMMIES
* The off switches on g leak near 100 nA at fast and 85 C, which alone put x 1.8 mV above v23.
* Each has an off copy from nb to vss. nb sits at the level of g, and current drawn from nb
* lowers the XMno pull-down by the same amount, so the two leakages cancel at the OTA output.
XMtgd nb vss vss vss sg13_lv_nmos w=5u l=0.5u ng=1   $ narrower than XMtg, whose source sits 15 mV up
XMgbsd nb vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1   $ matches XMgbs
XMgbpd nb vdda vss vdda sg13_lv_pmos w=2u l=0.5u ng=1   $ matches XMgbp

.ends bias
