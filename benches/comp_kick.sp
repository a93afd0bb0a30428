comp_kick: differential kickback on the floating top plates
* ==============================================================================
* comp_kick.sp    kickback of one evaluate and reset cycle
* ==============================================================================
* Ten conversions of one decision each, at +-1, +-10, +-100 and +-200 mV and at
* +-0.78 V, because b9 decides the whole sampled input and b8 and b7 residues of
* hundreds of mV. After the sampling instant the top plates float on the arrays,
* so any charge that the comparator returns through its input pair shows as a
* change of the held differential voltage, taken from just before CLKC rises
* until just before SAMPLE rises again.
*
* The top plates are the dac cell as nevo_latch wires it, every bit in its VCM
* state, with the references through 10 ohm. A current that the comparator
* draws from a top plate flows on to the references through the bits' drivers,
* and its drop across them adds to the charge step while it lasts, which a bare
* capacitor to ground would not show.
*
* At large inputs the preamplifier is still settling from its turn-on at the
* sampling instant when CLKC rises, and its steered input device draws charge
* from one top plate while it does, with or without a decision. A second front
* end, equal in every part but with its CLKC buffer held low, carries that
* settling alone. kick_mv is the largest difference between the two changes,
* which is what the evaluate and reset cycle puts on the top plates.
* settle_mv is the quiet copy's own largest change and total_mv the clocked
* copy's.

.include cells/bias.sp
.include cells/bootstrap.sp
.include cells/dac.sp
.include cells/comp_core.sp

.param tclk = {1/fclk}
.param tslot = {4*tclk}
.param t0 = 1n
.param v1 = 1m
.param v2 = 10m
.param v3 = 100m
.param v4 = 0.2
.param v5 = 0.78
.csparam tslot_cs = {tslot}
.csparam t0_cs = {t0}
.csparam tstop_cs = {t0+10*tslot+tclk/4}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
VDD   VDD  0  {vdd}
VEN   EN   0  {vdd}
XBIAS EN VBN VDD 0 bias
XBIASQ EN VBNQ VDD 0 bias

* ------------------------------------------------------------------------------
* Inputs, 50 ohm sources, new value at the start of each slot, +v then -v
* ------------------------------------------------------------------------------
VINP  SRCP 0 pwl(0 {vcm+v1/2} {t0+1*tslot} {vcm+v1/2} {t0+1*tslot+50p} {vcm-v1/2}
+                {t0+2*tslot} {vcm-v1/2} {t0+2*tslot+50p} {vcm+v2/2}
+                {t0+3*tslot} {vcm+v2/2} {t0+3*tslot+50p} {vcm-v2/2}
+                {t0+4*tslot} {vcm-v2/2} {t0+4*tslot+50p} {vcm+v3/2}
+                {t0+5*tslot} {vcm+v3/2} {t0+5*tslot+50p} {vcm-v3/2}
+                {t0+6*tslot} {vcm-v3/2} {t0+6*tslot+50p} {vcm+v4/2}
+                {t0+7*tslot} {vcm+v4/2} {t0+7*tslot+50p} {vcm-v4/2}
+                {t0+8*tslot} {vcm-v4/2} {t0+8*tslot+50p} {vcm+v5/2}
+                {t0+9*tslot} {vcm+v5/2} {t0+9*tslot+50p} {vcm-v5/2})
VINN  SRCN 0 pwl(0 {vcm-v1/2} {t0+1*tslot} {vcm-v1/2} {t0+1*tslot+50p} {vcm+v1/2}
+                {t0+2*tslot} {vcm+v1/2} {t0+2*tslot+50p} {vcm-v2/2}
+                {t0+3*tslot} {vcm-v2/2} {t0+3*tslot+50p} {vcm+v2/2}
+                {t0+4*tslot} {vcm+v2/2} {t0+4*tslot+50p} {vcm-v3/2}
+                {t0+5*tslot} {vcm-v3/2} {t0+5*tslot+50p} {vcm+v3/2}
+                {t0+6*tslot} {vcm+v3/2} {t0+6*tslot+50p} {vcm-v4/2}
+                {t0+7*tslot} {vcm-v4/2} {t0+7*tslot+50p} {vcm+v4/2}
+                {t0+8*tslot} {vcm+v4/2} {t0+8*tslot+50p} {vcm-v5/2}
+                {t0+9*tslot} {vcm-v5/2} {t0+9*tslot+50p} {vcm+v5/2})
RSP   SRCP VINP 50
RSN   SRCN VINN 50
RSPQ  SRCP VINPQ 50
RSNQ  SRCN VINNQ 50

* ------------------------------------------------------------------------------
* References, 10 ohm a copy
* ------------------------------------------------------------------------------
VREFP VREFP_SRC 0 {vrefp}
VREFN VREFN_SRC 0 {vrefn}
RREFP  VREFP_SRC VREFP  10
RREFN  VREFN_SRC VREFN  10
RREFPQ VREFP_SRC VREFPQ 10
RREFNQ VREFN_SRC VREFNQ 10

* ------------------------------------------------------------------------------
* Sampling switches and arrays, every bit in its VCM state
* ------------------------------------------------------------------------------
* UPk and DOWNk low: the A halves at VREFP, the B halves at VREFN
XBSP  VINP TOPP SAMPLE SAMPLE_B VDD 0 bootstrap
XBSN  VINN TOPN SAMPLE SAMPLE_B VDD 0 bootstrap
XDACP TOPP VREFP VREFN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac
XDACN TOPN VREFP VREFN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac
XBSPQ VINPQ TOPPQ SAMPLEQ SAMPLE_BQ VDD 0 bootstrap
XBSNQ VINNQ TOPNQ SAMPLEQ SAMPLE_BQ VDD 0 bootstrap
XDACPQ TOPPQ VREFPQ VREFNQ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac
XDACNQ TOPNQ VREFPQ VREFNQ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 dac

* ------------------------------------------------------------------------------
* Clocks through 50 ohm and kit buffers, the quiet copy's CLKC held low
* ------------------------------------------------------------------------------
VSMP  SSRC 0 pulse(0 {vdd} {t0} 100p 100p {2*tclk-100p} {tslot})
RSMP  SSRC SIN 50
XBS   SAMPLE SIN VDD 0 sg13g2_buf_2
XIS   SAMPLE_B SIN VDD 0 sg13g2_inv_2
VCK   CSRC 0 pulse(0 {vdd} {t0+2.5*tclk} 100p 100p {tclk/2-100p} {tslot})
RCK   CSRC CIN 50
XBC   CLKC CIN VDD 0 sg13g2_buf_2
RSMPQ SSRC SINQ 50
XBSQ  SAMPLEQ SINQ VDD 0 sg13g2_buf_2
XISQ  SAMPLE_BQ SINQ VDD 0 sg13g2_inv_2
RCKQ  0 CINQ 50
XBCQ  CLKCQ CINQ VDD 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Comparator, its wiring and the logic's inputs
* ------------------------------------------------------------------------------
XDUT  TOPP TOPN VBN SAMPLE CLKC COMP_P COMP_N VDD 0 comp_core
CwVBN    VBN    0 20f
CwSAMPLE SAMPLE 0 15f
CwCLKC   CLKC   0 10f
XFFP  QP QPB CIN COMP_P VDD VDD 0 sg13g2_dfrbp_1
XFFN  QN QNB CIN COMP_N VDD VDD 0 sg13g2_dfrbp_1
XDUTQ TOPPQ TOPNQ VBNQ SAMPLEQ CLKCQ COMP_PQ COMP_NQ VDD 0 comp_core
CwVBNQ    VBNQ    0 20f
CwSAMPLEQ SAMPLEQ 0 15f
CwCLKCQ   CLKCQ   0 10f
XFFPQ QPQ QPBQ CINQ COMP_PQ VDD VDD 0 sg13g2_dfrbp_1
XFFNQ QNQ QNBQ CINQ COMP_NQ VDD VDD 0 sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Start-up state
* ------------------------------------------------------------------------------
* The floating top plates and the bias loop leave the operating point without
* a unique solution, so both are given a starting state.
.nodeset v(VBN)=0.42 v(XBIAS.PG)={vdd-0.5} v(XBIAS.VN)=0.2
.nodeset v(VBNQ)=0.42 v(XBIASQ.PG)={vdd-0.5} v(XBIASQ.VN)=0.2
.ic v(TOPP)={vcm} v(TOPN)={vcm} v(COMP_P)=0 v(COMP_N)={vdd}
.ic v(TOPPQ)={vcm} v(TOPNQ)={vcm} v(COMP_PQ)=0 v(COMP_NQ)={vdd}

.control
save v(VDD) v(CLKC) v(TOPP) v(TOPN) v(TOPPQ) v(TOPNQ)
tran 10p $&tstop_cs
let half = v(VDD)[0]/2
let vtop = v(TOPP) - v(TOPN)
let vquiet = v(TOPPQ) - v(TOPNQ)
let vkick = vtop - vquiet
let tslot = tslot_cs
let kick = vector(10)
let settle = vector(10)
let total = vector(10)
let valid = 1
let slot = 0
while slot < 10
  let tfrom = t0_cs + slot*tslot

  * a failed meas keeps its old value, so each starts from a sentinel
  let tck = -1
  let kref = 99
  let khigh = 99
  let klow = 99
  let qref = 99
  let qhigh = 99
  let qlow = 99
  let vref = 99
  let vhigh = 99
  let vlow = 99
  meas tran tck when v(CLKC)=$&half rise=1 td=$&tfrom
  let tref = tck - 50e-12
  let tend = tfrom + tslot - 100e-12
  meas tran kref  find vkick at=$&tref
  meas tran khigh max vkick from=$&tref to=$&tend
  meas tran klow  min vkick from=$&tref to=$&tend
  meas tran qref  find vquiet at=$&tref
  meas tran qhigh max vquiet from=$&tref to=$&tend
  meas tran qlow  min vquiet from=$&tref to=$&tend
  meas tran vref  find vtop at=$&tref
  meas tran vhigh max vtop from=$&tref to=$&tend
  meas tran vlow  min vtop from=$&tref to=$&tend
  if tck < tfrom | kref > 9 | khigh > 9 | klow > 9 | qref > 9 | qhigh > 9 | qlow > 9
    let valid = 0
  end
  if vref > 9 | vhigh > 9 | vlow > 9
    let valid = 0
  end
  let kick[slot] = max(abs(khigh - kref), abs(klow - kref))*1e3
  let settle[slot] = max(abs(qhigh - qref), abs(qlow - qref))*1e3
  let total[slot] = max(abs(vhigh - vref), abs(vlow - vref))*1e3
  let slot = slot + 1
end

* each size is the larger of its two signs
let kick_1m_mv = max(kick[0], kick[1])
let kick_10m_mv = max(kick[2], kick[3])
let kick_100m_mv = max(kick[4], kick[5])
let kick_200m_mv = max(kick[6], kick[7])
let kick_780m_mv = max(kick[8], kick[9])
let kick_mv = max(max(max(kick_1m_mv, kick_10m_mv), max(kick_100m_mv, kick_200m_mv)), kick_780m_mv)
let settle_mv = vecmax(settle)
let total_mv = vecmax(total)
if valid = 1
  echo "kick_1m_mv = $&kick_1m_mv"
  echo "kick_10m_mv = $&kick_10m_mv"
  echo "kick_100m_mv = $&kick_100m_mv"
  echo "kick_200m_mv = $&kick_200m_mv"
  echo "kick_780m_mv = $&kick_780m_mv"
  echo "kick_mv = $&kick_mv"
  echo "settle_mv = $&settle_mv"
  echo "total_mv = $&total_mv"
else
  echo "comp_kick: a measure failed"
end
.endc
.end
