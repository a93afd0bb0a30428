comp_kick: differential kickback on the floating top plates
* ==============================================================================
* comp_kick.sp    kickback of one evaluate and reset cycle
* ==============================================================================
* Two conversions at +1 mV and -1 mV. After the sampling instant the top plates
* float on the array capacitance, so any charge that the comparator returns
* through its input pair shows as a change of the held differential voltage.
* The change is taken from just before CLKC rises until just before SAMPLE
* rises again.

.include cells/bias.sp
.include cells/bootstrap.sp
.include cells/comp_core.sp

.param tclk = {1/fclk}
.param tslot = {4*tclk}
.param t0 = 1n
.param vstep = 1m
.csparam tslot_cs = {tslot}
.csparam t0_cs = {t0}
.csparam tstop_cs = {t0+2*tslot+tclk/4}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VEN   EN   0  {vdd}
XBIAS EN VBN VDD 0 bias

* ------------------------------------------------------------------------------
* Inputs, 50 ohm sources, new value at the start of each slot
* ------------------------------------------------------------------------------
VINP  SRCP 0 pwl(0 {vcm+vstep/2} {t0+tslot} {vcm+vstep/2} {t0+tslot+50p} {vcm-vstep/2})
VINN  SRCN 0 pwl(0 {vcm-vstep/2} {t0+tslot} {vcm-vstep/2} {t0+tslot+50p} {vcm+vstep/2})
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
save v(VDD) v(CLKC) v(TOPP) v(TOPN)
tran 10p $&tstop_cs
let half = v(VDD)[0]/2
let vtop = v(TOPP) - v(TOPN)
let tslot = tslot_cs
let kick = 0
let valid = 1
let slot = 0
while slot < 2
  let tfrom = t0_cs + slot*tslot

  * a failed meas keeps its old value, so each starts from a sentinel
  let tck = -1
  let vref = 99
  let vhigh = 99
  let vlow = 99
  meas tran tck when v(CLKC)=$&half rise=1 td=$&tfrom
  let tref = tck - 50e-12
  let tend = tfrom + tslot - 100e-12
  meas tran vref find vtop at=$&tref
  meas tran vhigh max vtop from=$&tref to=$&tend
  meas tran vlow  min vtop from=$&tref to=$&tend
  if tck < tfrom | vref > 9 | vhigh > 9 | vlow > 9
    let valid = 0
  end
  let kick = max(kick, max(abs(vhigh - vref), abs(vlow - vref)))
  let slot = slot + 1
end
let kick_mv = kick*1e3
if valid = 1
  echo "kick_mv = $&kick_mv"
else
  echo "comp_kick: a measure failed"
end
.endc
.end
