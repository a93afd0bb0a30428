comp_offset: input offset of one sample by bisection on the decision
* ==============================================================================
* comp_offset.sp    comparator input offset by bisection
* ==============================================================================
* Each step is a short transient of two decisions at one held input, and the
* second decision is read, so that every decision follows one made at the same
* input. Nine steps from +-16 mV leave about 0.06 mV of resolution. The
* input moves only between steps, so the sampling switches are left out and the
* top-plate capacitance is driven through the 50 ohm sources with the
* preamplifier on, as it is between decisions.

.include cells/bias.sp
.include cells/comp_core.sp

.param tclk = {1/fclk}
.param vdiff = 0
.csparam tread_cs = {0.5n + tclk + 2.5n}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VEN   EN   0 {vdd}
XBIAS EN VBN VDD 0 bias

* ------------------------------------------------------------------------------
* Held input on the top-plate capacitance
* ------------------------------------------------------------------------------
VINP  SRCP 0 {vcm+vdiff/2}
VINN  SRCN 0 {vcm-vdiff/2}
RSP   SRCP TOPP 50
RSN   SRCN TOPN 50
XCTP  TOPP 0 cap_cmim w=37.8u l=37.8u
XCTN  TOPN 0 cap_cmim w=37.8u l=37.8u

* ------------------------------------------------------------------------------
* SAMPLE held low, CLKC through 50 ohm and a kit buffer
* ------------------------------------------------------------------------------
VSMP  SSRC 0 0
XBS   SAMPLE SSRC VDD 0 sg13g2_buf_2
VCK   CSRC 0 pulse(0 {vdd} 0.5n 100p 100p {tclk/2-100p} {tclk})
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

.nodeset v(VBN)=0.42 v(XBIAS.PG)={vdd-0.5} v(XBIAS.VN)=0.2
.ic v(COMP_P)=0 v(COMP_N)={vdd}

.control
save v(VDD) v(COMP_P) v(COMP_N)
let tread = tread_cs
let valid = 1
let low  = -16e-3
let high =  16e-3
let step = 0
while step < 9
  let mid = (low + high)/2
  alterparam vdiff = $&mid
  reset
  tran 50p $&tread
  let half = v(VDD)[0]/2
  * a failed meas keeps its old value, so it starts from a sentinel
  let decided = -99
  meas tran decided find v(COMP_P) at=$&tread
  if decided < -9
    let valid = 0
  end
  if decided > half
    let high = mid
  else
    let low = mid
  end
  destroy tran1
  let step = step + 1
end
let vos_mv = 1e3*(low + high)/2
if valid = 1
  echo "vos_mv = $&vos_mv"
else
  echo "comp_offset: a measure failed"
end
.endc
.end
