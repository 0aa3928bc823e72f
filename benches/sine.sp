artpipe near-Nyquist sine at 30 MS/s

.param period = 33.333n
.param first = {6 * period}
.param span = {64 * period}

* INPUT
* 29 cycles in 64 conversions (13.59 MHz), 0.98 V peak-to-peak differential, through 25 ohm a side.
VINP inp_source 0 sin(0.5 0.245 {29 / (64 * period)} 0 0 0)
VINN inn_source 0 sin(0.5 -0.245 {29 / (64 * period)} 0 0 0)
Rinp inp_source vinp 25
Rinn inn_source vinn 25

.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
.include $ROOT/spice/artpipe_flash.sp
.include $ROOT/spice/artpipe_adc.sp
.include $ROOT/benches/converter.inc
.end
