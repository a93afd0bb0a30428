* ==============================================================================
* bias.sp    constant-gm reference with start-up and enable
* ==============================================================================
* The loop pair runs in weak inversion, so the loop current is n UT ln(K) / R.
* R is rppd in series with rsil of about the same value. The rsil half has a
* positive temperature coefficient that offsets part of the rise of UT, so the
* reference rises by about 40% from tt to ff_hot, where rppd alone gives 53%.

.subckt bias EN VBN VDD VSS

* ------------------------------------------------------------------------------
* Loop, 5 uA a branch
* ------------------------------------------------------------------------------
XM1   VN   VN   VSS  VSS  sg13_lv_nmos w=40u  l=2u ng=4  as=10.6p ad=7.6p  ps=62.12u  pd=41.52u  ; 0.13 uA/um, gm/ID 25.3 (doc/gmid, tt)
XM2   PG   VN   NS   VSS  sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u ; K = 4, 0.031 uA/um, gm/ID 29.8
XRP   NS   NR   VSS  rppd w=1u   l=21u  b=0                                                      ; about 5.3 kohm
XRS   NR   VSS  VSS  rsil w=0.5u l=405u b=0                                                      ; about 5.6 kohm, positive TC
XM3   VN   PG   VDD  VDD  sg13_lv_pmos w=8u   l=2u ng=1  as=2.72p ad=2.72p ps=16.68u  pd=16.68u  ; matches XM4
XM4   PG   PG   VDD  VDD  sg13_lv_pmos w=8u   l=2u ng=1  as=2.72p ad=2.72p ps=16.68u  pd=16.68u  ; 0.6 uA/um, gm/ID 11

* ------------------------------------------------------------------------------
* Output, 10 uA into the VBN diode
* ------------------------------------------------------------------------------
XM5   VBN  PG   VDD  VDD  sg13_lv_pmos w=16u  l=2u ng=2  as=5.44p ad=3.04p ps=33.36u  pd=16.76u  ; 2x the loop branch
XM6   VBN  VBN  VSS  VSS  sg13_lv_nmos w=2u   l=1u ng=1  as=0.68p ad=0.68p ps=4.68u   pd=4.68u   ; tail unit, 5 uA/um, gm/ID 10

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* SU stays high until VBN carries current. XMS3 then sees a negative
* gate-source voltage, so it adds no leakage to the loop.
XMS1  SU   ENB  VDD  VDD  sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, about 0.6 uA static at tt
XMS2  SU   VBN  VSS  VSS  sg13_lv_nmos w=2u   l=1u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; copy of XM6, pulls SU low once VBN is up
XMS3  PG   SU   VN   VSS  sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, so the loop does not overshoot at EN

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMI1  ENB  EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; EN inverter, logic size
XMI2  ENB  EN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; EN inverter, logic size
XMO1  PG   EN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds PG at VDD when off, logic size
XMO2  VN   ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds VN low when off, logic size
XMO3  VBN  ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; holds VBN low when off, logic size
XMO4  SU   ENB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds SU low when off, logic size

.ends bias
