preamp_op: preamplifier tail, output common mode, gain and time constant
* ==============================================================================
* preamp_op.sp    preamplifier operating point on the real bias
* ==============================================================================
* The dynamic amplifier loads the outputs in its reset state (CLKC low), which
* is the state in which the preamplifier settles after each DAC step. The bias
* and the load have their own supplies, so the preamplifier's supply current
* is the tail current.

.include cells/bias.sp
.include cells/comp_core.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDDB  VDDB 0 {vdd}
VDDP  VDDP 0 {vdd}
VDDL  VDDL 0 {vdd}
VEN   EN   0 {vdd}
XBIAS EN VBN VDDB 0 bias
CwVBN VBN 0 20f

* ------------------------------------------------------------------------------
* Differential input at the common mode
* ------------------------------------------------------------------------------
VCM   CM   0 {vcm}
VID   ID   0 dc 0 ac 1
EIP   INP  CM ID 0  0.5
EIN   INN  CM ID 0 -0.5

* ------------------------------------------------------------------------------
* Preamplifier, its load and wiring
* ------------------------------------------------------------------------------
VSMP  SAMPLE 0 0
VCK   CLKC   0 0
XPRE  INP INN OUTP OUTN VBN SAMPLE VDDP 0 preamp
XDYN  OUTP OUTN LP LN CLKC LAT VDDL 0 dynamp
VLAT  LAT  0 0
CwOUTP OUTP 0 3f
CwOUTN OUTN 0 3f

.control
op
let tail_ua = -i(VDDP)*1e6
let vocm_v  = (v(OUTP) + v(OUTN))/2
echo "tail_ua = $&tail_ua"
echo "vocm_v = $&vocm_v"
ac dec 50 1e6 1e11
let gdiff = mag(v(OUTP) - v(OUTN))
let gain = gdiff[0]
let g3db = gain/sqrt(2)
meas ac f3db when gdiff=$&g3db fall=1
let tau_ns = 1e9/(2*pi*f3db)
echo "gain = $&gain"
echo "tau_ns = $&tau_ns"
.endc
.end
