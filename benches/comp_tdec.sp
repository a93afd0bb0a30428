comp_tdec: comparator decision time at +1 mV and -1 mV
* ==============================================================================
* comp_tdec.sp    decision time from CLKC to the SR output
* ==============================================================================
* Three conversions of one decision each, at -1, +1 and -1 mV, so that the
* second and third decisions both flip the SR latch. Each conversion samples for
* two clock periods and decides half a period after the sampling instant.

.include cells/bias.sp
.include cells/bootstrap.sp
.include cells/comp_core.sp

.param tclk = {1/fclk}
.param tslot = {4*tclk}
.param t0 = 1n
.param vstep = 1m
.csparam tslot_cs = {tslot}
.csparam t0_cs = {t0}
.csparam tstop_cs = {t0+2*tslot+3.5*tclk}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VEN   EN   0  {vdd}
XBIAS EN VBN VDD 0 bias

* ------------------------------------------------------------------------------
* Inputs, 50 ohm sources, new value at the start of each slot
* ------------------------------------------------------------------------------
VINP  SRCP 0 pwl(0 {vcm-vstep/2} {t0+tslot} {vcm-vstep/2} {t0+tslot+50p} {vcm+vstep/2}
+                {t0+2*tslot} {vcm+vstep/2} {t0+2*tslot+50p} {vcm-vstep/2})
VINN  SRCN 0 pwl(0 {vcm+vstep/2} {t0+tslot} {vcm+vstep/2} {t0+tslot+50p} {vcm-vstep/2}
+                {t0+2*tslot} {vcm-vstep/2} {t0+2*tslot+50p} {vcm+vstep/2})
RSP   SRCP VINP 50
RSN   SRCN VINN 50

* ------------------------------------------------------------------------------
* Sampling switches and top-plate capacitance, 2.15 pF a side
* ------------------------------------------------------------------------------
XBSP  VINP TOPP SAMPLE SAMPLE_B VDD 0 bootstrap
XBSN  VINN TOPN SAMPLE SAMPLE_B VDD 0 bootstrap
XCTP  TOPP 0 cap_cmim w=37.8u l=37.8u
XCTN  TOPN 0 cap_cmim w=37.8u l=37.8u

* ------------------------------------------------------------------------------
* Clocks through 50 ohm and kit buffers
* ------------------------------------------------------------------------------
VSMP  SSRC 0 pulse(0 {vdd} {t0} 100p 100p {2*tclk-100p} {tslot})
RSMP  SSRC SIN 50
XBS   SAMPLE SIN VDD 0 sg13g2_buf_2
XIS   SAMPLE_B SIN VDD 0 sg13g2_inv_2
VCK   CSRC 0 pulse(0 {vdd} {t0+2.5*tclk} 100p 100p {tclk/2-100p} {tslot})
RCK   CSRC CIN 50
XBC   CLKC CIN VDD 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Comparator, its wiring and the logic's inputs
* ------------------------------------------------------------------------------
XDUT  TOPP TOPN VBN SAMPLE CLKC COMP_P COMP_N VDD 0 comp_core
CwVBN    VBN    0 20f
CwSAMPLE SAMPLE 0 15f
CwCLKC   CLKC   0 10f
XFFP  QP QPB CIN COMP_P VDD VDD 0 sg13g2_dfrbp_1
XFFN  QN QNB CIN COMP_N VDD VDD 0 sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Start-up state
* ------------------------------------------------------------------------------
* The floating top plates and the bias loop leave the operating point without
* a unique solution, so both are given a starting state.
.nodeset v(VBN)=0.42 v(XBIAS.PG)={vdd-0.5} v(XBIAS.VN)=0.2
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(COMP_P)=0 v(COMP_N)={vdd}

.control
save v(VDD) v(CLKC) v(COMP_P) v(COMP_N)
tran 10p $&tstop_cs
let half = v(VDD)[0]/2
let tfrom1 = t0_cs + tslot_cs
let tfrom2 = t0_cs + 2*tslot_cs
meas tran tck1 when v(CLKC)=$&half rise=1 td=$&tfrom1
meas tran tck2 when v(CLKC)=$&half rise=1 td=$&tfrom2
meas tran tdp  when v(COMP_P)=$&half rise=1 td=$&tfrom1
meas tran tdn  when v(COMP_N)=$&half rise=1 td=$&tfrom2
let tdec_pos_ns = (tdp - tck1)*1e9
let tdec_neg_ns = (tdn - tck2)*1e9
let tdec_ns = max(tdec_pos_ns, tdec_neg_ns)
echo "tdec_pos_ns = $&tdec_pos_ns"
echo "tdec_neg_ns = $&tdec_neg_ns"
echo "tdec_ns = $&tdec_ns"
.endc
.end
