fe_linearity: front-end residue linearity and top-plate parasitic share
* ==============================================================================
* fe_linearity.sp    residue linearity of switch, arrays and comparator input
* ==============================================================================
* Slot 0 holds the comparator's SAMPLE high after the sampling instant, so the
* input pair stays cut off, and steps bit 8. Its gain at the top plates gives
* the capacitance present at the sampling instant. Slots 1 to 5 sample one
* held input each and set the array to the nearest code in one move.

.param tclk  = {1/fclk}
.param tslot = {7*tclk}
.param t0    = 0.5n
.param tsamp = {2*tclk}
.param tset  = {3*tclk}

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
VTCK  TCLK  0  {tclk}                    ; carries the clock period into .control

* ------------------------------------------------------------------------------
* Held inputs, each new value after the previous residue is read
* ------------------------------------------------------------------------------
VINP  INPS  0  pwl(0 {vcm}
+     {t0+0*tslot+6.7*tclk} {vcm+0.000000} {t0+0*tslot+6.7*tclk+100p} {vcm-0.359711}
+     {t0+1*tslot+6.7*tclk} {vcm-0.359711} {t0+1*tslot+6.7*tclk+100p} {vcm-0.180164}
+     {t0+2*tslot+6.7*tclk} {vcm-0.180164} {t0+2*tslot+6.7*tclk+100p} {vcm+0.000227}
+     {t0+3*tslot+6.7*tclk} {vcm+0.000227} {t0+3*tslot+6.7*tclk+100p} {vcm+0.179742}
+     {t0+4*tslot+6.7*tclk} {vcm+0.179742} {t0+4*tslot+6.7*tclk+100p} {vcm+0.359680}
+     )
VINN  INNS  0  pwl(0 {vcm}
+     {t0+0*tslot+6.7*tclk} {vcm+0.000000} {t0+0*tslot+6.7*tclk+100p} {vcm+0.359711}
+     {t0+1*tslot+6.7*tclk} {vcm+0.359711} {t0+1*tslot+6.7*tclk+100p} {vcm+0.180164}
+     {t0+2*tslot+6.7*tclk} {vcm+0.180164} {t0+2*tslot+6.7*tclk+100p} {vcm-0.000227}
+     {t0+3*tslot+6.7*tclk} {vcm-0.000227} {t0+3*tslot+6.7*tclk+100p} {vcm-0.179742}
+     {t0+4*tslot+6.7*tclk} {vcm-0.179742} {t0+4*tslot+6.7*tclk+100p} {vcm-0.359680}
+     )
RIN   INPS  VINP 50
RIN2  INNS  VINN 50

* ------------------------------------------------------------------------------
* SAMPLE for the switches, and SAMPLE for the comparator
* ------------------------------------------------------------------------------
VS    SS    0  pulse(0 {vdd} {t0} 100p 100p {tsamp-100p} {tslot})
VSB   SBS   0  pulse({vdd} 0 {t0} 100p 100p {tsamp-100p} {tslot})
VSC   SCS   0  pwl(0 0 {t0} 0 {t0+100p} {vdd} {t0+tslot} {vdd} {t0+tslot+tsamp} {vdd} {t0+tslot+tsamp+100p} 0
+     {t0+2*tslot} 0 {t0+2*tslot+100p} {vdd} {t0+2*tslot+tsamp} {vdd} {t0+2*tslot+tsamp+100p} 0 {t0+3*tslot} 0 {t0+3*tslot+100p} {vdd} {t0+3*tslot+tsamp} {vdd} {t0+3*tslot+tsamp+100p} 0 {t0+4*tslot} 0 {t0+4*tslot+100p} {vdd} {t0+4*tslot+tsamp} {vdd} {t0+4*tslot+tsamp+100p} 0 {t0+5*tslot} 0 {t0+5*tslot+100p} {vdd} {t0+5*tslot+tsamp} {vdd} {t0+5*tslot+tsamp+100p} 0)
RS    SS    SAMPLE 50
RSB   SBS   SAMPLE_B 50
RSC   SCS   SAMPLEC 50

* ------------------------------------------------------------------------------
* Switches, arrays, comparator with CLKC low
* ------------------------------------------------------------------------------
XBSP  VINP  TOPP SAMPLE SAMPLE_B VDD 0 bootstrap
XBSN  VINN  TOPN SAMPLE SAMPLE_B VDD 0 bootstrap
VCK   CKS   0  0
RCK   CKS   CLKC 50
XCMP  TOPP  TOPN VBN SAMPLEC CLKC COMP_P COMP_N VDD 0 comp_core
XDP   TOPP VREFP VREFN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VDD 0 dac
XDN   TOPN VREFP VREFN DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 VDD 0 dac

* ------------------------------------------------------------------------------
* Bit drivers, kit buffers as in the logic
* ------------------------------------------------------------------------------
* Each bit is set one period after the sampling instant and returns to the
* VCM state as SAMPLE rises.
VD8   D8S   0  pwl(0 0 {t0+0*tslot+tset} 0 {t0+0*tslot+tset+100p} {vdd} {t0+1*tslot} {vdd} {t0+1*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD8   D8S   D8I 50
XFD8  DN8   D8I VDD 0 sg13g2_buf_1
VU8   U8S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0)
RU8   U8S   U8I 50
XFU8  UP8   U8I VDD 0 sg13g2_buf_1
VD7   D7S   0  pwl(0 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD7   D7S   D7I 50
XFD7  DN7   D7I VDD 0 sg13g2_buf_1
VU7   U7S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0)
RU7   U7S   U7I 50
XFU7  UP7   U7I VDD 0 sg13g2_buf_1
VD6   D6S   0  pwl(0 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD6   D6S   D6I 50
XFD6  DN6   D6I VDD 0 sg13g2_buf_1
VU6   U6S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0)
RU6   U6S   U6I 50
XFU6  UP6   U6I VDD 0 sg13g2_buf_1
VD5   D5S   0  pwl(0 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD5   D5S   D5I 50
XFD5  DN5   D5I VDD 0 sg13g2_buf_1
VU5   U5S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0)
RU5   U5S   U5I 50
XFU5  UP5   U5I VDD 0 sg13g2_buf_1
VD4   D4S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0)
RD4   D4S   D4I 50
XFD4  DN4   D4I VDD 0 sg13g2_buf_1
VU4   U4S   0  pwl(0 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RU4   U4S   U4I 50
XFU4  UP4   U4I VDD 0 sg13g2_buf_1
VD3   D3S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0)
RD3   D3S   D3I 50
XFD3  DN3   D3I VDD 0 sg13g2_buf_1
VU3   U3S   0  pwl(0 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RU3   U3S   U3I 50
XFU3  UP3   U3I VDD 0 sg13g2_buf_1
VD2   D2S   0  pwl(0 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD2   D2S   D2I 50
XFD2  DN2   D2I VDD 0 sg13g2_buf_1
VU2   U2S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0)
RU2   U2S   U2I 50
XFU2  UP2   U2I VDD 0 sg13g2_buf_1
VD1   D1S   0  pwl(0 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RD1   D1S   D1I 50
XFD1  DN1   D1I VDD 0 sg13g2_buf_1
VU1   U1S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0)
RU1   U1S   U1I 50
XFU1  UP1   U1I VDD 0 sg13g2_buf_1
VD0   D0S   0  pwl(0 0 {t0+1*tslot+tset} 0 {t0+1*tslot+tset+100p} {vdd} {t0+2*tslot} {vdd} {t0+2*tslot+100p} 0 {t0+4*tslot+tset} 0 {t0+4*tslot+tset+100p} {vdd} {t0+5*tslot} {vdd} {t0+5*tslot+100p} 0)
RD0   D0S   D0I 50
XFD0  DN0   D0I VDD 0 sg13g2_buf_1
VU0   U0S   0  pwl(0 0 {t0+2*tslot+tset} 0 {t0+2*tslot+tset+100p} {vdd} {t0+3*tslot} {vdd} {t0+3*tslot+100p} 0 {t0+3*tslot+tset} 0 {t0+3*tslot+tset+100p} {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+100p} 0 {t0+5*tslot+tset} 0 {t0+5*tslot+tset+100p} {vdd} {t0+6*tslot} {vdd} {t0+6*tslot+100p} 0)
RU0   U0S   U0I 50
XFU0  UP0   U0I VDD 0 sg13g2_buf_1

.ic v(TOPP)={vcm} v(TOPN)={vcm}
.save v(TOPP) v(TOPN) v(TCLK)
* ngspice takes the print step as the largest step unless one is given, which
* walked the whole run in 10 ps steps. 250 ps leaves the edges to the
* truncation-error control and moved no residue by more than 0.01 mV at tt
* and ss_cold, the two corners compared.
.tran 10p {t0+6*tslot} 0 250p

.control
run
let vd = v(topp) - v(topn)
let lsb = 1.5625e-3
let tclk = v(tclk)[0]

* a failed meas keeps its old value, so every result starts at a sentinel
let r0 = 1e3
let r1 = 1e3
let r2 = 1e3
let r3 = 1e3
let r4 = 1e3
let r5 = 1e3
let c0 = 1e3

* slot 0, bit 8 step with the input pair cut off
let tb = 0.5n + 2.9 * tclk
let tm = 0.5n + 6.5 * tclk
meas tran c0 find vd at=$&tb
meas tran r0 find vd at=$&tm

* slots 1 on, residue late in the slot
let tm = 0.5n + (1 * 7 + 6.5) * tclk
meas tran r1 find vd at=$&tm
let tm = 0.5n + (2 * 7 + 6.5) * tclk
meas tran r2 find vd at=$&tm
let tm = 0.5n + (3 * 7 + 6.5) * tclk
meas tran r3 find vd at=$&tm
let tm = 0.5n + (4 * 7 + 6.5) * tclk
meas tran r4 find vd at=$&tm
let tm = 0.5n + (5 * 7 + 6.5) * tclk
meas tran r5 find vd at=$&tm

* input and quantisation of each point, in LSB
let x1 = -460.430000
let q1 = 0.570000
let x2 = -230.610000
let q2 = 0.390000
let x3 = 0.290000
let q3 = -0.710000
let x4 = 230.070000
let q4 = -0.930000
let x5 = 460.390000
let q5 = -0.610000

let ok = 1
if r0 gt 1e2
  let ok = 0
end
if r1 gt 1e2
  let ok = 0
end
if r2 gt 1e2
  let ok = 0
end
if r3 gt 1e2
  let ok = 0
end
if r4 gt 1e2
  let ok = 0
end
if r5 gt 1e2
  let ok = 0
end
if c0 gt 1e2
  let ok = 0
end
if ok = 1
  * gain of bit 8 at the top plates against 256 LSB
  let gain = (c0 - r0) / (256 * lsb)
  let parasitic_pct = (1 / gain - 1) * 100

  * residue less its quantisation, against the endpoint line
  let e1 = r1 / lsb - q1
  let e2 = r2 / lsb - q2
  let e3 = r3 / lsb - q3
  let e4 = r4 / lsb - q4
  let e5 = r5 / lsb - q5
  let slope = (e5 - e1) / (x5 - x1)
  let resid_lsb = 0
  let d = abs(e1 - e1 - slope * (x1 - x1))
  if d gt resid_lsb
    let resid_lsb = d
  end
  let d = abs(e2 - e1 - slope * (x2 - x1))
  if d gt resid_lsb
    let resid_lsb = d
  end
  let d = abs(e3 - e1 - slope * (x3 - x1))
  if d gt resid_lsb
    let resid_lsb = d
  end
  let d = abs(e4 - e1 - slope * (x4 - x1))
  if d gt resid_lsb
    let resid_lsb = d
  end
  let d = abs(e5 - e1 - slope * (x5 - x1))
  if d gt resid_lsb
    let resid_lsb = d
  end
  echo "resid_lsb = $&resid_lsb"
  echo "parasitic_pct = $&parasitic_pct"
else
  echo "fe_linearity: a measure failed"
end
.endc

.end
