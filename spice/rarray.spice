* Unit: rhigh 2 um x 28 um, 14 squares, about 19.5 kohm typical. Every unit is its own
* instance so that each one draws its own mismatch. All bodies sit on vss.
.subckt rarray vdda vss rd_top csense x v23 div_bot

* R_D, 12 UNITS IN SERIES
* 12 units against one unit of R_b give R_d / R_b = 12 (234 kohm)
XRD1 rd_top d1 vss rhigh w=2u l=28u b=0 ; one unit
XRD2 d1 d2 vss rhigh w=2u l=28u b=0 ; one unit
XRD3 d2 d3 vss rhigh w=2u l=28u b=0 ; one unit
XRD4 d3 d4 vss rhigh w=2u l=28u b=0 ; one unit
XRD5 d4 d5 vss rhigh w=2u l=28u b=0 ; one unit
XRD6 d5 d6 vss rhigh w=2u l=28u b=0 ; one unit
XRD7 d6 d7 vss rhigh w=2u l=28u b=0 ; one unit
XRD8 d7 d8 vss rhigh w=2u l=28u b=0 ; one unit
XRD9 d8 d9 vss rhigh w=2u l=28u b=0 ; one unit
XRD10 d9 d10 vss rhigh w=2u l=28u b=0 ; one unit
XRD11 d10 d11 vss rhigh w=2u l=28u b=0 ; one unit
XRD12 d11 csense vss rhigh w=2u l=28u b=0 ; one unit

* R_B, 2 SERIES BY 2 PARALLEL
* one unit resistance (19.5 kohm), so I_b = VDD/3 over one unit
XRB1 vdda b1 vss rhigh w=2u l=28u b=0 ; one unit
XRB2 b1 x vss rhigh w=2u l=28u b=0 ; one unit
XRB3 vdda b2 vss rhigh w=2u l=28u b=0 ; one unit
XRB4 b2 x vss rhigh w=2u l=28u b=0 ; one unit

* DIVIDER, 4 OVER 8
* 12 units (234 kohm) draw 5.1 uA at 1.2 V
XRT1 vdda t1 vss rhigh w=2u l=28u b=0 ; one unit
XRT2 t1 t2 vss rhigh w=2u l=28u b=0 ; one unit
XRT3 t2 t3 vss rhigh w=2u l=28u b=0 ; one unit
XRT4 t3 v23 vss rhigh w=2u l=28u b=0 ; one unit
XRT5 v23 u1 vss rhigh w=2u l=28u b=0 ; one unit
XRT6 u1 u2 vss rhigh w=2u l=28u b=0 ; one unit
XRT7 u2 u3 vss rhigh w=2u l=28u b=0 ; one unit
XRT8 u3 u4 vss rhigh w=2u l=28u b=0 ; one unit
XRT9 u4 u5 vss rhigh w=2u l=28u b=0 ; one unit
XRT10 u5 u6 vss rhigh w=2u l=28u b=0 ; one unit
XRT11 u6 u7 vss rhigh w=2u l=28u b=0 ; one unit
XRT12 u7 div_bot vss rhigh w=2u l=28u b=0 ; one unit

.ends rarray
