.subckt comparator vdda vss en inp inn vbn trip

* TAIL, 2 N UNITS ON VBN
XMT1 tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; N unit, I_b/2
XMT2 tail vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; N unit, I_b/2
XMEN common en tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; tail switch, few mV drop

* INPUT PAIR
XM1 outa inp common vss sg13_lv_nmos w=8u l=2u ng=1 ; 16 um2, offset sigma near 1.4 mV
XM2 diode inn common vss sg13_lv_nmos w=8u l=2u ng=1 ; matches XM1

* MIRROR LOAD
* A longer PMOS raises V_SG until the pair leaves saturation at slow, so the load stays at
* the P unit size.
XM3 diode diode vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; P unit, I_b/2 at balance
XM4 outa diode vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; matches XM3

* SECOND STAGE
* XM6 copies XM4 and its sink is one N unit, so the stage switches exactly when outa
* stands at the diode level and adds no systematic offset.
XM6 stage outa vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ; P unit, matches XM4
XMS stage vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; N unit sink, I_b/2 after the trip

* OUTPUT INVERTERS
* The first inverter switches low to shorten the climb of stage, and the keeper closes a
* weak loop around it so the trip edge snaps even on the 10 pF ramp at slow.
XAP mid stage vdda vdda sg13_lv_pmos w=0.22u l=0.13u ng=1 ; weak, threshold near 0.35 V
XAN mid stage vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong, threshold near 0.35 V
XKP stage mid vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 ; keeper, well under the sink
XKN stage mid vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; keeper, well under the sink
XBP trip mid vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one kit buffer
XBN trip mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one kit buffer

* DISABLE
XMU1 outa en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds outa high
XMU2 diode en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; balances XMU1 load
XMIP en_b en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum inverter
XMIN en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XMD stage en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; trip low while vbn is down

* WIRE ESTIMATES
Cw_tail tail vss 1f
Cw_common common vss 2f
Cw_outa outa vss 2f
Cw_diode diode vss 2f
Cw_stage stage vss 1f
Cw_mid mid vss 1f
Cw_trip trip vss 2f
Cw_en_b en_b vss 1f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_vbn vbn vss 2f
Cw_en en vss 2f

.ends comparator
