* thresholds: trip points of the twelve stage comparators and the flash's three, by bisection

.param period = 33.333n
.param half = {period / 2}
.param first = 1n

* SEARCH
* Eleven halvings of 0.2 V leave an interval of 0.098 mV, whose middle is printed. A trip more
* than 100 mV from its nominal lies outside the span and fails the bench.
.param span = 0.1
.param steps = 11

* READ INSTANTS
* Each run holds one decision of each comparator at its trial input, the first after the
* operating point, where the comparator has fully reset. A comparator keeps some memory of its
* previous decision through the converter's 16 ns reset: reading a second decision in each run
* moved the trips by up to 1.9 mV at tt, 27 C, and doubled the run time. The output latch holds a
* decision through the strobe, so it is read 5 ns after the strobe rises and the run ends there.
.param read_odd = {first + 5n}
.param read_even = {first + half + 5n}
.param stop = {read_even + 0.3n}

* SUPPLY, REFERENCES AND LADDER
VDD vdda 0 {vdd}
VREFP vrefp_source 0 0.75
Rvrefp vrefp_source vrefp 2
Cvrefp vrefp 0 100p
VREFN vrefn_source 0 0.25
Rvrefn vrefn_source vrefn 2
Cvrefn vrefn 0 100p
VCM vcm 0 0.5
Xladder vrefp vrefn t2 t3 t4 t5 t6 0 artpipe_ladder

* STROBES
* Odd stages and the flash decide on s1, even stages half a period later on s2, as in the
* converter.
Vs1 s1_source 0 pulse(0 {vdd} {first} 100p 100p {half - 100p} {period})
Rs1 s1_source s1 50
Vs2 s2_source 0 pulse(0 {vdd} {first + half} 100p 100p {half - 100p} {period})
Rs2 s2_source s2 50

* COMPARATORS
* Each comparator has its own input, the trial value through 50 ohm, which stands for the driving
* op-amp or input source. In the converter a stage's two comparators share the stage input and
* the flash's three share the stage-6 residue. Here each search needs its own input so that all
* fifteen run in the same strobes. A version with shared inputs, two trial values a stage and
* three for the flash in each run, read the flash's upper trip 8.9 mV higher and the stages' low
* trips 5.4 mV lower at tt, 27 C, from the kickback of the comparators that share the input.
* The taps are wired as in artpipe_mdac and artpipe_flash: a stage's low comparator takes them
* the other way round and gives DLO on its OUTN, and the flash gives FH, FM and FL on OUTP.
* Each output latch starts from a held state, as in the comparator bench, because one that
* resolves from its metastable operating point has stopped a run on a time step.

* STAGE 1
Vstage1_thi trial_stage1_thi 0 0
Bp_stage1_thi p_source_stage1_thi 0 v = v(vcm) + v(trial_stage1_thi) / 2
Bn_stage1_thi n_source_stage1_thi 0 v = v(vcm) - v(trial_stage1_thi) / 2
Rp_stage1_thi p_source_stage1_thi p_stage1_thi 50
Rn_stage1_thi n_source_stage1_thi n_stage1_thi 50
XcompHi1 p_stage1_thi n_stage1_thi t5 t3 s1 out_stage1_thi hib_1 vdda 0 artpipe_comparator
.nodeset v(out_stage1_thi)=0 v(hib_1)={vdd}
Vstage1_tlo trial_stage1_tlo 0 0
Bp_stage1_tlo p_source_stage1_tlo 0 v = v(vcm) + v(trial_stage1_tlo) / 2
Bn_stage1_tlo n_source_stage1_tlo 0 v = v(vcm) - v(trial_stage1_tlo) / 2
Rp_stage1_tlo p_source_stage1_tlo p_stage1_tlo 50
Rn_stage1_tlo n_source_stage1_tlo n_stage1_tlo 50
XcompLo1 p_stage1_tlo n_stage1_tlo t3 t5 s1 lob_1 out_stage1_tlo vdda 0 artpipe_comparator
.nodeset v(lob_1)=0 v(out_stage1_tlo)={vdd}

* STAGE 2
Vstage2_thi trial_stage2_thi 0 0
Bp_stage2_thi p_source_stage2_thi 0 v = v(vcm) + v(trial_stage2_thi) / 2
Bn_stage2_thi n_source_stage2_thi 0 v = v(vcm) - v(trial_stage2_thi) / 2
Rp_stage2_thi p_source_stage2_thi p_stage2_thi 50
Rn_stage2_thi n_source_stage2_thi n_stage2_thi 50
XcompHi2 p_stage2_thi n_stage2_thi t5 t3 s2 out_stage2_thi hib_2 vdda 0 artpipe_comparator
.nodeset v(out_stage2_thi)=0 v(hib_2)={vdd}
Vstage2_tlo trial_stage2_tlo 0 0
Bp_stage2_tlo p_source_stage2_tlo 0 v = v(vcm) + v(trial_stage2_tlo) / 2
Bn_stage2_tlo n_source_stage2_tlo 0 v = v(vcm) - v(trial_stage2_tlo) / 2
Rp_stage2_tlo p_source_stage2_tlo p_stage2_tlo 50
Rn_stage2_tlo n_source_stage2_tlo n_stage2_tlo 50
XcompLo2 p_stage2_tlo n_stage2_tlo t3 t5 s2 lob_2 out_stage2_tlo vdda 0 artpipe_comparator
.nodeset v(lob_2)=0 v(out_stage2_tlo)={vdd}

* STAGE 3
Vstage3_thi trial_stage3_thi 0 0
Bp_stage3_thi p_source_stage3_thi 0 v = v(vcm) + v(trial_stage3_thi) / 2
Bn_stage3_thi n_source_stage3_thi 0 v = v(vcm) - v(trial_stage3_thi) / 2
Rp_stage3_thi p_source_stage3_thi p_stage3_thi 50
Rn_stage3_thi n_source_stage3_thi n_stage3_thi 50
XcompHi3 p_stage3_thi n_stage3_thi t5 t3 s1 out_stage3_thi hib_3 vdda 0 artpipe_comparator
.nodeset v(out_stage3_thi)=0 v(hib_3)={vdd}
Vstage3_tlo trial_stage3_tlo 0 0
Bp_stage3_tlo p_source_stage3_tlo 0 v = v(vcm) + v(trial_stage3_tlo) / 2
Bn_stage3_tlo n_source_stage3_tlo 0 v = v(vcm) - v(trial_stage3_tlo) / 2
Rp_stage3_tlo p_source_stage3_tlo p_stage3_tlo 50
Rn_stage3_tlo n_source_stage3_tlo n_stage3_tlo 50
XcompLo3 p_stage3_tlo n_stage3_tlo t3 t5 s1 lob_3 out_stage3_tlo vdda 0 artpipe_comparator
.nodeset v(lob_3)=0 v(out_stage3_tlo)={vdd}

* STAGE 4
Vstage4_thi trial_stage4_thi 0 0
Bp_stage4_thi p_source_stage4_thi 0 v = v(vcm) + v(trial_stage4_thi) / 2
Bn_stage4_thi n_source_stage4_thi 0 v = v(vcm) - v(trial_stage4_thi) / 2
Rp_stage4_thi p_source_stage4_thi p_stage4_thi 50
Rn_stage4_thi n_source_stage4_thi n_stage4_thi 50
XcompHi4 p_stage4_thi n_stage4_thi t5 t3 s2 out_stage4_thi hib_4 vdda 0 artpipe_comparator
.nodeset v(out_stage4_thi)=0 v(hib_4)={vdd}
Vstage4_tlo trial_stage4_tlo 0 0
Bp_stage4_tlo p_source_stage4_tlo 0 v = v(vcm) + v(trial_stage4_tlo) / 2
Bn_stage4_tlo n_source_stage4_tlo 0 v = v(vcm) - v(trial_stage4_tlo) / 2
Rp_stage4_tlo p_source_stage4_tlo p_stage4_tlo 50
Rn_stage4_tlo n_source_stage4_tlo n_stage4_tlo 50
XcompLo4 p_stage4_tlo n_stage4_tlo t3 t5 s2 lob_4 out_stage4_tlo vdda 0 artpipe_comparator
.nodeset v(lob_4)=0 v(out_stage4_tlo)={vdd}

* STAGE 5
Vstage5_thi trial_stage5_thi 0 0
Bp_stage5_thi p_source_stage5_thi 0 v = v(vcm) + v(trial_stage5_thi) / 2
Bn_stage5_thi n_source_stage5_thi 0 v = v(vcm) - v(trial_stage5_thi) / 2
Rp_stage5_thi p_source_stage5_thi p_stage5_thi 50
Rn_stage5_thi n_source_stage5_thi n_stage5_thi 50
XcompHi5 p_stage5_thi n_stage5_thi t5 t3 s1 out_stage5_thi hib_5 vdda 0 artpipe_comparator
.nodeset v(out_stage5_thi)=0 v(hib_5)={vdd}
Vstage5_tlo trial_stage5_tlo 0 0
Bp_stage5_tlo p_source_stage5_tlo 0 v = v(vcm) + v(trial_stage5_tlo) / 2
Bn_stage5_tlo n_source_stage5_tlo 0 v = v(vcm) - v(trial_stage5_tlo) / 2
Rp_stage5_tlo p_source_stage5_tlo p_stage5_tlo 50
Rn_stage5_tlo n_source_stage5_tlo n_stage5_tlo 50
XcompLo5 p_stage5_tlo n_stage5_tlo t3 t5 s1 lob_5 out_stage5_tlo vdda 0 artpipe_comparator
.nodeset v(lob_5)=0 v(out_stage5_tlo)={vdd}

* STAGE 6
Vstage6_thi trial_stage6_thi 0 0
Bp_stage6_thi p_source_stage6_thi 0 v = v(vcm) + v(trial_stage6_thi) / 2
Bn_stage6_thi n_source_stage6_thi 0 v = v(vcm) - v(trial_stage6_thi) / 2
Rp_stage6_thi p_source_stage6_thi p_stage6_thi 50
Rn_stage6_thi n_source_stage6_thi n_stage6_thi 50
XcompHi6 p_stage6_thi n_stage6_thi t5 t3 s2 out_stage6_thi hib_6 vdda 0 artpipe_comparator
.nodeset v(out_stage6_thi)=0 v(hib_6)={vdd}
Vstage6_tlo trial_stage6_tlo 0 0
Bp_stage6_tlo p_source_stage6_tlo 0 v = v(vcm) + v(trial_stage6_tlo) / 2
Bn_stage6_tlo n_source_stage6_tlo 0 v = v(vcm) - v(trial_stage6_tlo) / 2
Rp_stage6_tlo p_source_stage6_tlo p_stage6_tlo 50
Rn_stage6_tlo n_source_stage6_tlo n_stage6_tlo 50
XcompLo6 p_stage6_tlo n_stage6_tlo t3 t5 s2 lob_6 out_stage6_tlo vdda 0 artpipe_comparator
.nodeset v(lob_6)=0 v(out_stage6_tlo)={vdd}

* FLASH
Vflash_high trial_flash_high 0 0
Bp_flash_high p_source_flash_high 0 v = v(vcm) + v(trial_flash_high) / 2
Bn_flash_high n_source_flash_high 0 v = v(vcm) - v(trial_flash_high) / 2
Rp_flash_high p_source_flash_high p_flash_high 50
Rn_flash_high n_source_flash_high n_flash_high 50
XHIGH p_flash_high n_flash_high t6 t2 s1 out_flash_high high_bar vdda 0 artpipe_comparator
.nodeset v(out_flash_high)=0 v(high_bar)={vdd}
Vflash_mid trial_flash_mid 0 0
Bp_flash_mid p_source_flash_mid 0 v = v(vcm) + v(trial_flash_mid) / 2
Bn_flash_mid n_source_flash_mid 0 v = v(vcm) - v(trial_flash_mid) / 2
Rp_flash_mid p_source_flash_mid p_flash_mid 50
Rn_flash_mid n_source_flash_mid n_flash_mid 50
XMID p_flash_mid n_flash_mid t4 t4 s1 out_flash_mid mid_bar vdda 0 artpipe_comparator
.nodeset v(out_flash_mid)=0 v(mid_bar)={vdd}
Vflash_low trial_flash_low 0 0
Bp_flash_low p_source_flash_low 0 v = v(vcm) + v(trial_flash_low) / 2
Bn_flash_low n_source_flash_low 0 v = v(vcm) - v(trial_flash_low) / 2
Rp_flash_low p_source_flash_low p_flash_low 50
Rn_flash_low n_source_flash_low n_flash_low 50
XLOW p_flash_low n_flash_low t2 t6 s1 out_flash_low low_bar vdda 0 artpipe_comparator
.nodeset v(out_flash_low)=0 v(low_bar)={vdd}

.csparam span = {span}
.csparam steps = {steps}
.csparam stop = {stop}
.csparam read_odd = {read_odd}
.csparam read_even = {read_even}

* Trapezoidal integration with the corner's reltol and a 2 ns step ceiling read every trip within
* 0.06 mV of gear integration with a 0.1 ns ceiling at tt, 27 C, in 40% of the time (two
* decisions a run). At reltol 1e-3 a trip moved by 16 mV at ss, -40 C.
.options method=trap

.control
set num_threads=1
save out_stage1_thi out_stage1_tlo out_stage2_thi out_stage2_tlo out_stage3_thi out_stage3_tlo out_stage4_thi out_stage4_tlo out_stage5_thi out_stage5_tlo out_stage6_thi out_stage6_tlo out_flash_low out_flash_mid out_flash_high vdda

* SEARCH ORDER
* One entry per comparator, in the order of the list below: nominal trip, output sense (+1 where
* a high output means the input is above the trip) and the instant its decision is read.
let count = 15
let nominal = vector(count)
let sense = vector(count)
let read_at = vector(count)
let index = 0
foreach k 1 2 3 4 5 6
  let nominal[index] = 0.125
  let nominal[index + 1] = -0.125
  let sense[index] = 1
  let sense[index + 1] = -1
  if $k % 2 eq 1
    let read_at[index] = read_odd
    let read_at[index + 1] = read_odd
  else
    let read_at[index] = read_even
    let read_at[index + 1] = read_even
  end
  let index = index + 2
end
let nominal[12] = -0.25
let nominal[13] = 0
let nominal[14] = 0.25
let sense[12] = 1
let sense[13] = 1
let sense[14] = 1
let read_at[12] = read_odd
let read_at[13] = read_odd
let read_at[14] = read_odd

* BISECTION
* All fifteen comparators kick the same ladder taps, so a trip read in one run moves with the
* other comparators' trial inputs by up to about 1 mV, as it moves with the other stages' inputs
* in the converter.
* A run that stops short of its end fails the bench, because a decision read from it would be
* stale. For the same reason each run's plot is destroyed once it has been read, so that a run
* that fails outright leaves no time vector, and the level is cleared before each read.
* Measurements write to /dev/null, so that the deck prints its figures alone.
let low = nominal - span
let high = nominal + span
let level = -1
let complete = 1
let step_count = 0
while step_count < steps
  let trial = (low + high) / 2
  let index = 0
  foreach name stage1_thi stage1_tlo stage2_thi stage2_tlo stage3_thi stage3_tlo stage4_thi stage4_tlo stage5_thi stage5_tlo stage6_thi stage6_tlo flash_low flash_mid flash_high
    let value = trial[index]
    alter v{$name} dc = $&value
    let index = index + 1
  end
  tran 2n $&stop
  let finished = 0
  let finished = time[length(time) - 1] ge stop * (1 - 1e-5)

  * One ss mismatch sample in 30 stopped here on a time step, after a singular matrix at a ladder
  * resistor's inner node. Such a run is repeated with gear integration at a 0.1 ns ceiling.
  if finished ne 1
    option method=gear
    tran 0.1n $&stop 0 0.1n
    option method=trap
    let finished = time[length(time) - 1] ge stop * (1 - 1e-5)
  end
  if finished ne 1
    let complete = 0
    break
  end
  let supply = v(vdda)[0]
  let index = 0
  foreach name stage1_thi stage1_tlo stage2_thi stage2_tlo stage3_thi stage3_tlo stage4_thi stage4_tlo stage5_thi stage5_tlo stage6_thi stage6_tlo flash_low flash_mid flash_high
    let at = read_at[index]
    let level = -1
    meas tran level find v(out_{$name}) at=$&at > /dev/null
    if level lt -0.5
      let complete = 0
    end
    let above = (level gt supply / 2) eq (sense[index] gt 0)
    if above
      let high[index] = trial[index]
    else
      let low[index] = trial[index]
    end
    let index = index + 1
  end
  if complete ne 1
    break
  end
  destroy all
  let step_count = step_count + 1
end

* FIGURES
* A trip outside the searched span leaves one end of its interval where it started.
if complete ne 1
  echo "thresholds: a run did not complete"
  quit 1
end
let outside = 0
let index = 0
while index < count
  if (low[index] le nominal[index] - span) | (high[index] ge nominal[index] + span)
    let outside = 1
  end
  let index = index + 1
end
if outside ne 0
  echo "thresholds: a trip lies outside the searched span"
  quit 1
end
let trip = (low + high) / 2
let index = 0
foreach name stage1_thi stage1_tlo stage2_thi stage2_tlo stage3_thi stage3_tlo stage4_thi stage4_tlo stage5_thi stage5_tlo stage6_thi stage6_tlo flash_low flash_mid flash_high
  let value = trip[index]
  echo "{$name} = $&value"
  let index = index + 1
end
.endc
.end
