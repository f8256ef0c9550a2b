.subckt delay_gen vdda vss chg_n rst_sw rd_top csense

* CHARGE SWITCH
* The switch stays on through the whole conversion, so its gate charge and the step on R_d
* come at start, not when the reset switch opens.
XMC rd_top chg_n vdda vdda sg13_lv_pmos w=16u l=0.13u ng=8 ; under 300 ohm at slow, 0.1% of R_d

* RESET SWITCH
XMR csense rst_sw vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; under 500 ohm at slow, small drain on csense

* WIRE ESTIMATES
Cw_chg chg_n vss 2f
Cw_rst rst_sw vss 2f
Cw_rd rd_top vss 2f
Cw_cs csense vss 3f

.ends delay_gen
