* adc_dc: whole converter on transistors, logic co-simulated, held inputs
* ==============================================================================
* adc_dc.sp    held-input conversions, endpoint line and gain error
* ==============================================================================

.include cells/nevo_latch.sp
.include benches/sar_cosim.sp

.param period = {1/fclk}

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
* The logic has its own supply so that its power can be reported apart.

VDD   vdd        0 {vdd}
VDDL  vddl       0 {vdd}
VREFP vrefp_src  0 {vrefp}
VREFN vrefn_src  0 {vrefn}
RREFP vrefp_src  vrefp 10
RREFN vrefn_src  vrefn 10

* --------------------------------------------------------------------------
* Clock, enable and reset
* --------------------------------------------------------------------------
* EN is high from the operating point on, so the bias starts settled. Reset
* is released in the low half of the first period.

VCLK  clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
RCLK  clk_src clk 50
VEN   en_src  0 {vdd}
REN   en_src  en 50
VRST  rst_src 0 PWL(0 0 {0.75*period} 0 {0.75*period+100p} {vdd})
RRST  rst_src rst_n 50

* --------------------------------------------------------------------------
* Held inputs
* --------------------------------------------------------------------------
* Conversion k samples at 3.5 + 13 k periods after the start. Each new level
* is applied 3 periods after the previous sampling instant, while the switch
* holds, and a conversion's code is out 6 periods after the next one samples.
* Conversion 0 is discarded. Conversions 1 to 8 span +-0.9 of full scale at
* fixed levels, and conversion 9 repeats conversion 1's level after the
* full-scale step from conversion 8.
*
* The carry conversions that follow sit at the six codes around each b8 and b7
* carry, where a comparator that remembers its last decision misses codes.
* They are placed with the converter's own gain and offset: once the high end
* point's code is out, the run stops, reads the codes of the two end points,
* and takes VA, the volts a code, and VB, the input at code 0, on the line
* through them. Each carry input is VB + VA k, the point where that line gives
* code k.
*
* A run with part = 1, 2 or 3 converts only the end points and the repeat
* (conversions 1 to 3: the lowest level, the highest, the lowest again) before
* its carry. The fixed levels between them are the same inputs at the same
* instants in every part, before any part's carry begins, so part 0 alone
* converts them.

.param t1 = {6.5*period}
.param step = {13*period}
.param edge = 100p
.param part = -1
.param fixed = {part>0?3:9}
.param dlow = -0.7200
.param dhigh = 0.7200
.param d0 = 0
.param d1 = {dlow}
.param d2 = {fixed<9?dhigh:-0.5137}
.param d3 = {fixed<9?dlow:-0.3071}
.param d4 = {fixed<9?0:-0.1013}
.param d5 = {fixed<9?0:0.1029}
.param d6 = {fixed<9?0:0.3087}
.param d7 = {fixed<9?0:0.5143}
.param d8 = {fixed<9?0:dhigh}
.param d9 = {fixed<9?0:dlow}

* fixed levels, at mid-scale from the first carry conversion on
VFIXP inp_fix 0 PWL(0 {vcm+d0/2}
+ {t1} {vcm+d0/2}   {t1+edge} {vcm+d1/2}
+ {t1+1*step} {vcm+d1/2}   {t1+1*step+edge} {vcm+d2/2}
+ {t1+2*step} {vcm+d2/2}   {t1+2*step+edge} {vcm+d3/2}
+ {t1+3*step} {vcm+d3/2}   {t1+3*step+edge} {vcm+d4/2}
+ {t1+4*step} {vcm+d4/2}   {t1+4*step+edge} {vcm+d5/2}
+ {t1+5*step} {vcm+d5/2}   {t1+5*step+edge} {vcm+d6/2}
+ {t1+6*step} {vcm+d6/2}   {t1+6*step+edge} {vcm+d7/2}
+ {t1+7*step} {vcm+d7/2}   {t1+7*step+edge} {vcm+d8/2}
+ {t1+8*step} {vcm+d8/2}   {t1+8*step+edge} {vcm+d9/2}
+ {t1+9*step} {vcm+d9/2}   {t1+9*step+edge} {vcm})
VFIXN inn_fix 0 PWL(0 {vcm-d0/2}
+ {t1} {vcm-d0/2}   {t1+edge} {vcm-d1/2}
+ {t1+1*step} {vcm-d1/2}   {t1+1*step+edge} {vcm-d2/2}
+ {t1+2*step} {vcm-d2/2}   {t1+2*step+edge} {vcm-d3/2}
+ {t1+3*step} {vcm-d3/2}   {t1+3*step+edge} {vcm-d4/2}
+ {t1+4*step} {vcm-d4/2}   {t1+4*step+edge} {vcm-d5/2}
+ {t1+5*step} {vcm-d5/2}   {t1+5*step+edge} {vcm-d6/2}
+ {t1+6*step} {vcm-d6/2}   {t1+6*step+edge} {vcm-d7/2}
+ {t1+7*step} {vcm-d7/2}   {t1+7*step+edge} {vcm-d8/2}
+ {t1+8*step} {vcm-d8/2}   {t1+8*step+edge} {vcm-d9/2}
+ {t1+9*step} {vcm-d9/2}   {t1+9*step+edge} {vcm})

* target codes of the carry conversions, one volt a code: the b8 carries at
* 255|256 and 767|768 and the b7 carries at 383|384 and 639|640. part = -1
* converts around all four in conversions 10 to 33. part = 0 to 3 converts
* around one of them, in conversions 10 to 15 (part 0) or 4 to 9, and ends
* there, so that a row can split the carries over runs side by side.
.param base = {part<2?253+128*part:381+128*part}
.param conversions = {part<0?34:fixed+7}
.param t10 = {t1+fixed*step}
VCODE code 0 PWL(0 0 {t10} 0 {t10+edge} {part<0?253:base+0}
+ {t10+1*step} {part<0?253:base+0}   {t10+1*step+edge} {part<0?254:base+1}
+ {t10+2*step} {part<0?254:base+1}   {t10+2*step+edge} {part<0?255:base+2}
+ {t10+3*step} {part<0?255:base+2}   {t10+3*step+edge} {part<0?256:base+3}
+ {t10+4*step} {part<0?256:base+3}   {t10+4*step+edge} {part<0?257:base+4}
+ {t10+5*step} {part<0?257:base+4}   {t10+5*step+edge} {part<0?258:base+5}
+ {t10+6*step} {part<0?258:base+5}   {t10+6*step+edge} 381
+ {t10+7*step} 381   {t10+7*step+edge} 382
+ {t10+8*step} 382   {t10+8*step+edge} 383
+ {t10+9*step} 383   {t10+9*step+edge} 384
+ {t10+10*step} 384   {t10+10*step+edge} 385
+ {t10+11*step} 385   {t10+11*step+edge} 386
+ {t10+12*step} 386   {t10+12*step+edge} 637
+ {t10+13*step} 637   {t10+13*step+edge} 638
+ {t10+14*step} 638   {t10+14*step+edge} 639
+ {t10+15*step} 639   {t10+15*step+edge} 640
+ {t10+16*step} 640   {t10+16*step+edge} 641
+ {t10+17*step} 641   {t10+17*step+edge} 642
+ {t10+18*step} 642   {t10+18*step+edge} 765
+ {t10+19*step} 765   {t10+19*step+edge} 766
+ {t10+20*step} 766   {t10+20*step+edge} 767
+ {t10+21*step} 767   {t10+21*step+edge} 768
+ {t10+22*step} 768   {t10+22*step+edge} 769
+ {t10+23*step} 769   {t10+23*step+edge} 770)
VWIN win 0 PWL(0 0 {t10} 0 {t10+edge} 1)

* the carry levels, VB + VA k, in series with the fixed ones: the gains are
* zero until the run sets them to +-VA/2 and +-VB/2
ECODEP inp_code inp_fix code 0 0
EZEROP inp_src  inp_code win 0 0
ECODEN inn_code inn_fix code 0 0
EZERON inn_src  inn_code win 0 0

RINP  inp_src inp 50
RINN  inn_src inn 50

* --------------------------------------------------------------------------
* Converter and logic
* --------------------------------------------------------------------------

XADC inp inn vrefp vrefn en sample sample_b clkc
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ comp_p comp_n vdd 0 nevo_latch

XSAR clk rst_n en comp_p comp_n sample sample_b clkc
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready
+ vddl 0 sar_cosim

* --------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------
* The top plates float while SAMPLE is low and the SR latch has two states,
* so both get a start state. Without it the operating point fails at ss_cold.

.ic v(xadc.topp)={vcm} v(xadc.topn)={vcm} v(comp_p)=0 v(comp_n)={vdd}

* 34 conversions, or 16 or 10 with one carry: the first after reset is
* discarded by the post script.
* The step is bounded at 200 ps rather than at the print step, which ngspice
* would otherwise take as the largest step. At 250 ps the run stopped at
* ff_hot with "timestep too small" (doc/notes/adc_dc_step_ff_hot.md). xtrtol
* keeps the truncation tolerance at its default of 7, which ngspice otherwise
* lowers to 1 for the co-simulation's XSPICE devices (doc/notes/adc_dc_trtol.md).

.tran 100p {2*period+conversions*step+period} 0 200p

* the pause lies after the high end point's code is out and before the first
* carry level is applied
.csparam tpause = {t10-2*period}
.csparam half = {vdd/2}
.csparam dlo = {dlow}
.csparam dhi = {dhigh}
.csparam rise_hi = {fixed<9?3:9}

.control
set xtrtol=7
save v(sample) v(done) v(inp_src) v(inn_src)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ @n.xadc.xbias.xm6.nsg13_lv_nmos[ids]
stop when time > $&tpause
run

* codes of the end points, conversions 1 and 8 (1 and 2 in a short part),
* read 1 ns into DONE pulses 2 and 9 (2 and 3)
meas tran done_lo when v(done)=$&half rise=2
meas tran done_hi when v(done)=$&half rise=$&rise_hi
let read_lo = done_lo + 1n
let read_hi = done_hi + 1n
let code_lo = 0
let code_hi = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_lo find v(dout$bit) at=$&read_lo
  meas tran level_hi find v(dout$bit) at=$&read_hi
  let code_lo = 2 * code_lo + (level_lo gt half)
  let code_hi = 2 * code_hi + (level_hi gt half)
end
let volts_a_code = (dhi - dlo) / (code_hi - code_lo)
let volts_at_zero = dlo - code_lo * volts_a_code
echo "end point codes $&code_lo and $&code_hi, $&volts_a_code V a code"
let gain_code = volts_a_code / 2
let gain_zero = volts_at_zero / 2
let gain_code_n = -gain_code
let gain_zero_n = -gain_zero
alter ECODEP gain = $&gain_code
alter EZEROP gain = $&gain_zero
alter ECODEN gain = $&gain_code_n
alter EZERON gain = $&gain_zero_n
delete all
resume

* bias reference at the start, reset still asserted, against the end of the run
let ibias = @n.xadc.xbias.xm6.nsg13_lv_nmos[ids]
let last = length(ibias) - 1
let bias_ua = ibias[0] * 1e6
let bias_settle_pct = 100 * abs(ibias[0] - ibias[last]) / ibias[last]
echo "bias_ua = $&bias_ua"
echo "bias_settle_pct = $&bias_settle_pct"

let vdiff = v(inp_src) - v(inn_src)
set wr_vecnames
set wr_singlescale
wrdata adc_dc.dat v(sample) v(done) vdiff v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
