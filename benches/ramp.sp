artpipe ramp at 30 MS/s

.param period = 33.333n
.param first = {6 * period}
.param span = {64 * period}

* INPUT
* A linear differential ramp over 64 conversions, held at its start before, through 25 ohm a side.
VINP inp_source 0 pwl(0 0.255 {first} 0.255 {first + span} 0.745)
VINN inn_source 0 pwl(0 0.745 {first} 0.745 {first + span} 0.255)
Rinp inp_source vinp 25
Rinn inn_source vinn 25

.include $ROOT/spice/artpipe_opamp.sp
.include $ROOT/spice/artpipe_mdac.sp
.include $ROOT/spice/artpipe_flash.sp
.include $ROOT/spice/artpipe_adc.sp
.include $ROOT/benches/converter.inc
.end
