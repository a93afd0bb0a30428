dac_step: residue of the b9 and b8 DAC steps 2.6 ns after each step
* ==============================================================================
* dac_step.sp    settling of the two largest DAC steps
* ==============================================================================

.param tclk   = {1/fclk}
.param tsamp  = {0.5n + 2*tclk}
.param tstep1 = {tsamp + tclk + 0.3n}
.param tstep2 = {tstep1 + tclk}
.param tstop  = {tstep2 + tclk}

* ------------------------------------------------------------------------------
* Supply, references, bias
* ------------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VRP   RPS   0  {vrefp}
RRP   RPS   VREFP 10
VRN   RNS   0  {vrefn}
RRN   RNS   VREFN 10
VEN   EN    0  {vdd}
XBIAS EN    VBN VDD 0 bias

* ------------------------------------------------------------------------------
* Inputs at VCM, sampled once
* ------------------------------------------------------------------------------
VIN   INS   0  {vcm}
RINP  INS   VINP 50
RINN  INS   VINN 50
VS    SS    0  pwl(0 0 0.5n 0 0.6n {vdd} {tsamp-0.1n} {vdd} {tsamp} 0)
VSB   SBS   0  pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {tsamp-0.1n} 0 {tsamp} {vdd})
RS    SS    SAMPLE 50
RSB   SBS   SAMPLE_B 50
XBSP  VINP  TOPP SAMPLE SAMPLE_B VDD 0 bootstrap
XBSN  VINN  TOPN SAMPLE SAMPLE_B VDD 0 bootstrap

* ------------------------------------------------------------------------------
* Comparator as the top-plate load, CLKC held low
* ------------------------------------------------------------------------------
VCK   CKS   0  0
RCK   CKS   CLKC 50
XCMP  TOPP  TOPN VBN SAMPLE CLKC COMP_P COMP_N VDD 0 comp_core

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------
* b9 moves bit 8 down on the P side and up on the N side, then b8 moves bit 7
* back the other way. Each is a kit buffer, as the logic drives the arrays.
VB8   B8S   0  pwl(0 0 {tstep1} 0 {tstep1+0.1n} {vdd})
RB8   B8S   B8IN 50
XBF8  DN8   B8IN VDD 0 sg13g2_buf_1
VB7   B7S   0  pwl(0 0 {tstep2} 0 {tstep2+0.1n} {vdd})
RB7   B7S   B7IN 50
XBF7  UP7   B7IN VDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Arrays, N side with UP and DOWN swapped
* ------------------------------------------------------------------------------
XDP   TOPP VREFP VREFN 0 UP7 0 0 0 0 0 0 0  DN8 0 0 0 0 0 0 0 0  VDD 0 dac
XDN   TOPN VREFP VREFN DN8 0 0 0 0 0 0 0 0  0 UP7 0 0 0 0 0 0 0  VDD 0 dac

.ic v(TOPP)={vcm} v(TOPN)={vcm}
.save v(TOPP) v(TOPN) v(DN8) v(UP7) v(VDD)
.tran 5p {tstop}

.control
run
let vd = v(topp) - v(topn)
let lsb = 1.5625e-3
let half = v(vdd)[0] / 2

* a failed meas keeps its old value, so every result starts at a sentinel
let t1 = -1
let t2 = -1
let v1 = 1e3
let v2 = 1e3
let s1 = -1e3
let s2 = -1e3
meas tran t1 when v(dn8)=half rise=1
meas tran t2 when v(up7)=half rise=1

* settled value at the end of each bit period
let ta = t1 + 2.6n
let tb = t2 + 2.6n
let tas = t2 - 0.2n
let tbs = t2 + 7.4n
meas tran v1 find vd at=$&ta
meas tran s1 find vd at=$&tas
meas tran v2 find vd at=$&tb
meas tran s2 find vd at=$&tbs

if t1 > 0 & t2 > 0 & v1 < 1e2 & v2 < 1e2 & s1 > -1e2 & s2 > -1e2
  let r1 = (v1 - s1) / lsb
  let r2 = (v2 - s2) / lsb
  let step1 = (s1 - vd[0]) / lsb
  let resid_lsb = abs(r1)
  if abs(r2) > resid_lsb
    let resid_lsb = abs(r2)
  end
  echo "step_b9_lsb = $&step1"
  echo "resid_b9_lsb = $&r1"
  echo "resid_b8_lsb = $&r2"
  echo "resid_lsb = $&resid_lsb"
else
  echo "dac_step: a measure failed"
end
.endc

.end
