* ==============================================================================
* bootstrap.sp    bootstrapped NMOS sampling switch
* ==============================================================================
* SAMPLE high tracks. GATE is first driven to VDD from the precharged boost
* capacitor with BOT held at VSS, and the boost (BOT to VIN) follows about 2 ns
* later, so TOP has moved towards VIN before GATE reaches VIN + VDD. At turn-off
* GATE, GIN and BOT fall together, so the boosted domain comes down as one.
* The n-wells of the boosted domain sit on CTOP, the highest node at all times.
* The NMOS devices with boosted gates sit in an isolated p-well (nBuLay) tied to
* BOT, so their gate-to-bulk voltage also stays near VDD.

.subckt bootstrap VIN TOP SAMPLE SAMPLE_B VDD VSS

* ------------------------------------------------------------------------------
* Main switch and boost capacitor
* ------------------------------------------------------------------------------
* TOP is on the two inner diffusions to keep its junction small.
XMS   VIN  GATE TOP  VSS  sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.12p as=1.52p pd=14.12u ps=9.52u ; Ron 180 ohm at ss_cold, VIN 1.05 V, wide for tracking linearity
XCB   CTOP BOT  cap_cmim w=16u l=16u                                                   ; about 11x the boosted gate load

* ------------------------------------------------------------------------------
* Capacitor precharge during hold
* ------------------------------------------------------------------------------
XMCH  VDD  GIN  CTOP CTOP sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; recharges XCB within the hold time
XMCB  BOT  SAMPLE_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; brings CTOP down with GATE at turn-off
XMCB2 BOT  SDB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds BOT until the boost

* ------------------------------------------------------------------------------
* Boost path
* ------------------------------------------------------------------------------
XMIN  VIN  GIN  BOT  BOT  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; lifts BOT to VIN
XMTG  GATE PG   CTOP CTOP sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; main gate, first to VDD then boosted
XMTI  GIN  PGI  CTOP CTOP sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; boost gate of XMIN and XMCH

* gate of XMTG
XMPG  PG   GATE CTOP CTOP sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMTG off while GATE is low, logic size
XMKG  PG   SAMPLE BOT BOT sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMTG on with SAMPLE, logic size
XMHG  PG   GATE BOT  BOT  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds PG at BOT once GATE is up, logic size

* gate of XMTI, kicked by SK once BOT is released
XMPI  PGI  GIN  CTOP CTOP sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMTI off while GIN is low, logic size
XMKI  PGI  SK   BOT  BOT  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMTI on with SK, logic size
XMHI  PGI  GIN  BOT  BOT  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds PGI at BOT once GIN is up, logic size

* ------------------------------------------------------------------------------
* Cascoded pull-downs
* ------------------------------------------------------------------------------
* GATE, GIN and BOT fall together on SAMPLE_B. Pulling GATE to BOT instead would
* leave the pull-down with no gate drive at VIN = 1.05 V.
XMCG  GATE VDD  XG   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, gate at VDD
XMOG  XG   SAMPLE_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sets the sampling instant

* GIN is also held low through the first phase of tracking (DLY high)
XMCI  GIN  VDD  XI   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, gate at VDD
XMOI  XI   SAMPLE_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XMCI
XMDI  XI   DLY  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic size

* ------------------------------------------------------------------------------
* Boost delay
* ------------------------------------------------------------------------------
* Only the first stage is slow, and only on its falling edge.
XMD1P DLY  SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; fast DLY rise at turn-off, logic size
XMD1N DLY  SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=4u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; about 2 ns into XCD at tt
XCD   DLY  VSS  cap_cmim w=2.5u l=2.5u                                                           ; delay load of XMD1N
XMD2P SD   DLY  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
XMD2N SD   DLY  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic size
XMD3P SDB  SD   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic size
XMD3N SDB  SD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic size
XMD4P SK   SDB  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; drives XMKI, logic size
XMD4N SK   SDB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives XMKI, logic size

.ends bootstrap
