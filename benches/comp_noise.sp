comp_noise: input-referred comparator noise, an estimate from .noise
* ==============================================================================
* comp_noise.sp    preamplifier and dynamic amplifier noise from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so the noise is estimated from .noise
* at the dynamic amplifier's amplification operating point: CLKC high, LAT low,
* and LP and LN held at VDD - 0.2 V by sources that sense the integrating
* current. The dynamic amplifier integrates that current from CLKC rising to LAT
* rising, so the output current noise is weighted by the window's sinc^2, whose
* noise bandwidth is 1/(2 T), and referred to the input through the
* low-frequency transconductance. The window T is taken from a transient of the
* latch's own LAT timing at the same corner.

.include cells/bias.sp
.include cells/comp_core.sp

.param tclk = {1/fclk}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
VDD   VDD  0 {vdd}
VEN   EN   0 {vdd}
XBIAS EN VBN VDD 0 bias
CwVBN VBN 0 20f

* ------------------------------------------------------------------------------
* Differential input at the common mode
* ------------------------------------------------------------------------------
VCM   CM   0 {vcm}
VID   ID   0 dc 0 ac 1
EIP   INP  CM ID 0  0.5
EIN   INN  CM ID 0 -0.5

* ------------------------------------------------------------------------------
* Preamplifier and dynamic amplifier while integrating
* ------------------------------------------------------------------------------
VSMP  SAMPLE 0 0
XPRE  INP INN OUTP OUTN VBN SAMPLE VDD 0 preamp
XDYN  OUTP OUTN LP LN VDD 0 VDD 0 dynamp
CwOUTP OUTP 0 3f
CwOUTN OUTN 0 3f
VLP   LP   0 {vdd-0.2}
VLN   LN   0 {vdd-0.2}
HLP   NA   0    VLP  1k
HLN   NOUT NA   VLN -1k

* ------------------------------------------------------------------------------
* Integration window: LAT timing of the latch
* ------------------------------------------------------------------------------
VCK   CSRC 0 pulse(0 {vdd} 0.5n 100p 100p {tclk/2-100p} {tclk})
RCK   CSRC CIN 50
XBC   CLKC CIN VDD 0 sg13g2_buf_2
XLAT  LPT LNT CLKC LAT COMP_P COMP_N VDD 0 latch
XDYNT DINT DINT LPT LNT CLKC LAT VDD 0 dynamp
CwLAT LAT 0 3f
VDINT DINT 0 {vdd-0.3}

.control
save v(VDD) v(CLKC) v(LAT)
tran 5p 3n
let half = v(VDD)[0]/2
meas tran window trig v(CLKC) val=$&half rise=1 targ v(LAT) val=$&half rise=1
let window_ps = window*1e12
echo "window_ps = $&window_ps"
set window = "$&window"

delete all
noise v(NOUT) VID dec 20 1k 100g 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let gain0 = gain[0]
let x = pi*frequency*$window
let weight = (sin(x)/x)^2
let density = (onoise_spectrum/gain0)^2*weight
let total = integ(density)
let points = length(total)
let vn2 = total[points-1]

* the loads must make noise, or the figure is too low
let load = ("onoise_n.xpre.xrp.nr1"^2 + "onoise_n.xpre.xrn.nr1"^2)/gain0^2*weight
let loadtotal = integ(load)
let rppd_share_pct = 100*loadtotal[points-1]/vn2
echo "rppd_share_pct = $&rppd_share_pct"
if rppd_share_pct > 1
  let vn_mv = sqrt(vn2)*1e3
  echo "vn_mv = $&vn_mv"
  echo "vn_mv is an estimate from .noise, weighted by the integration window"
else
  echo "rppd loads show no noise, vn_mv not given"
end
.endc
.end
