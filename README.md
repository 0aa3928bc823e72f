# artpipe

artpipe is an 8-bit, 30 MS/s pipelined ADC in IHP SG13G2 at 1.2 V, built from sg13_lv
transistors for an industrial SoC. It takes a 1.0 V peak-to-peak differential input around a
0.50 V common mode and works from -40 C to 125 C on a 1.08 V to 1.32 V supply. Six 1.5-bit MDAC
stages resolve the first six decisions and a 2-bit flash the last two. Each residue op-amp is a
two-stage folded-cascode design whose output conductance is partly cancelled by a long-channel
cross-coupled inverter pair. Digital error correction in SystemVerilog aligns the stage decisions
and performs the overlapping add.

```
 VINP/VINN -> SAMPLER -> MDAC1 -> MDAC2 -> ... -> MDAC6 -> FLASH (2 b)
                           | d1     | d2            | d6      | d7
 CLK  -> CLKGEN -> p1 p1e p2 p2e, complements and strobes to every stage
 IREF -> BIAS   -> cascode bias and VCMI to every op-amp
                           +--------+-- 15 decision bits --> artpipe_correct (SV) -> CODE[7:0]
```

## Results

Every figure below comes from one run of .ci/run on a clean clone of commit 05a1efc
(2026-12-22), which runs `signoff run` on both configurations, unless its row says otherwise.
Block rows give the worst of -40, 27 and 125 C at each corner. In the converter configuration
the op-amp's three cells are simulated from make pex's merged extraction of their layouts and
every other cell from its schematic; the analog configuration simulates the whole drawn stage
from signoff's extraction. The model rows come from the real-number model with its parameters
from block runs at the same corner and mismatch sample. Source says which.

That run ended SIGNOFF PASS for the analog configuration and SIGNOFF OPEN for the converter
configuration, with exit 0 after 37 minutes of wall time (24 for commit 8ba0023, before the
model, the flow and gear integration in the converter runs). The only row that fails is the
headroom row, which stands in the pending list with the project's own open items. The circuits
are those of commit 8ba0023, so every block figure is the same as in that run; the converter
benches now integrate with gear (design failures note, Converter time step), and the ramp at
tt, ss and ff, sine_tt and ramp_40 give the same worst errors. With gear the ramp at ss took
25.9 minutes, over the 25-minute budget of a converter run (run_time in the pending list).

| Row | Limit | tt | ss | ff | Met | Source |
|---|---|---|---|---|---|---|
| ramp, 64 points at 30 MS/s, worst error, nominal devices | 2 LSB | 1 | 1 | 1 | yes | transistors, op-amp extracted |
| sine_tt, 64 points near Nyquist (13.6 MHz), nominal devices | 2 LSB | 1 | | | yes | transistors, op-amp extracted |
| power while converting | 22 mW | 5.01 | (4.40) | (5.77) | yes | transistors, op-amp extracted |
| ramp_40 (stretch), 64 points at 40 MS/s, nominal devices | 2 LSB | 1 | | | yes (stretch, gates nothing) | transistors, op-amp extracted |
| dc_gain, with the pair | 60 dB | 78.2 | 71.7 | 84.6 | yes | extracted op-amp |
| dc_gain_70 (stretch) | 70 dB | 78.2 | 71.7 | 84.6 | yes | extracted op-amp |
| loop_pm | 60 deg | 66.7 | 72.5 | 60.8 | yes | extracted op-amp |
| cm_loop_pm | 45 deg | 59.9 | 59.5 | 56.6 | yes | extracted op-amp |
| ref_loop_pm, reference amplifier loop | 45 deg | 59.0 | 66.6 | 53.4 | yes | schematic bias block, extracted CMFB cells |
| settling, largest error from 13 ns after a 0.5 V step to the end of the amplify phase | 2 mV | 0.069 | 0.130 | 0.097 | yes | extracted op-amp, schematic switches and capacitors |
| settling on the drawn stage (analog configuration, one temperature per corner) | 2 mV | 0.044 | 0.037 | 0.190 | yes | extracted stage |
| no_latch, gout_us | > 0 uS | 17.2 | 22.7 | 9.0 | yes | extracted op-amp |
| no_latch_mismatch, 30 samples at -40 and 125 C | > 0 uS | 14.5 | 19.9 | 6.4 | yes | extracted op-amp |
| startup, output common mode after 20 cycles | 25 mV | 9.8 | 17.4 | 5.5 | yes | extracted op-amp |
| pair_startup, pair tail current after 20 cycles | 0.5 uA | 2.21 | 1.69 | 2.51 | yes | extracted op-amp |
| logic_reset, unknown bits after reset | 0 | 0 | | | yes | RTL |
| model_agreement, largest code difference on the ramp's 64 samples | 1 LSB | 1 | 1 | 1 | yes | model against transistors |
| inl, 10 mismatch samples | 1 LSB | 0.34 | 0.28 | 0.56 | yes | model |
| sndr, 13.60 MHz at 0.49 V peak, 4096 points, with the noise estimate | 46 dB | 49.20 | 49.35 | 48.89 | yes | model |
| logic_bench, failures in the bench around the model (7,328 codes) | 0 | 0 | | | yes | RTL |
| flow_route, routing and antenna violations | 0 | 0 | | | yes | stock OpenROAD flow |
| flow_setup, worst of slow and fast with a 5% derate | 0 ns | 7.424 | | | yes | stock OpenROAD flow |
| flow_hold, worst of slow and fast with a 5% derate | 0 ns | 0.114 | | | yes | stock OpenROAD flow |

The project's own rows hold the plan's budgets and the review cases:

| Row | Limit | tt | ss | ff | Met |
|---|---|---|---|---|---|
| pair_cancel | 50% to 90% | 62.4 to 66.7 | 53.6 to 57.9 | 71.3 to 81.3 | yes |
| pair_cancel_mismatch, 180 samples | 50% to 90% | 62.5 to 68.9 | 51.9 to 59.6 | 73.7 to 85.7 | yes |
| bias_startup, PTAT current after 0.1 us and 100 us ramps | 0.5 uA | 2.21 | 1.83 | 2.62 | yes |
| bias_startup_early, smallest of the PTAT core and the two tail references 100 ns after a 0.1 us ramp | 95% | 103.0 | 105.8 | 99.5 | yes |
| core_gain, pair not counted | 62 dB | 68.8 | 64.4 | 69.6 | yes |
| core_gain_swing, +/-0.25 V per side | 56 dB | 66.7 | 61.7 | 67.8 | yes |
| opamp_headroom, every corner and temperature | 50 mV | -108.5 | -40.9 | -162.4 | no, after three recorded attempts |
| sampler_overdrive | 300 mV | 530.6 | 391.0 | 666.8 | yes |
| sampler_tracking | 40 ps | 19.7 | 30.4 | 14.0 | yes |
| comparator_decision | 0.8 ns | 0.33 | 0.76 | 0.22 | yes |
| comparator_offset, mean + 3 sigma of 10 samples | 60 mV | 45.9 | | | yes |
| clock gap | 0.3 to 1.0 ns | 0.57 to 0.59 | 0.92 to 0.95 | 0.38 to 0.41 | yes |
| clock early lead | 0.3 to 0.8 ns | 0.44 to 0.54 | 0.66 to 0.76 | 0.32 to 0.41 | yes |
| flash upper threshold | 220 to 280 mV | 248.4 | | | yes |

The op-amp rows are the figures of opamp_ac, opamp_levels and opamp_headroom, all on the merged
extraction of the op-amp's cells. Power at ss and ff is printed by the ramp bench but judged only
at tt. The rows still missed stand in signoff/pending with their reasons.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0.25 V to 0.75 V | differential input, 1.0 Vpp full scale |
| VREFP, VREFN | in | 0.75 V, 0.25 V | references from off-chip buffers |
| VCM | in | 0.50 V | input and residue common mode |
| IREF | in | 20 uA | bias reference current into the bias block |
| CLK | in | 0 / VDDD | 30 MS/s, 50% duty; p1 (odd stages sample) follows CLK high |
| D[14:0] | out | 0 / VDDA | D[2k-1], D[2k-2] are stage k's high and low decisions; D[14:12] are the flash's +250, 0 and -250 mV bits |
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V | analog and clock supplies |

The correction logic (rtl/artpipe_correct.sv) takes clk (the converter clock), rst_n and d[14:0],
and gives code[7:0] and valid. A code appears on the fifth rising clock edge after its sampling
instant, and valid rises with the first complete code after reset.

| Cell | File | Contents |
|---|---|---|
| artpipe_bias | spice/artpipe_bias.sp | cascode mirrors from IREF, VCMI replica, the pair's tail reference from a PTAT core and a copy of IREF (VPTN at four tails' current, VPTP at eight), a PTAT start-up released at a fixed fraction of the cell's own current with a kick of limited currents on PPT, VPTC, VPTN and VPTP, folding-node replica held by an amplifier as the CMFB reference (VCMR, with the replica's control gate on its own port VCMRS, joined to VCMR one level up), a start-up kick on VBP, VBPC and VPTP until VBN is up, and 1 pF on VBPC |
| artpipe_ota | spice/artpipe_ota.sp | folded cascode, common-source second stage, cascode compensation |
| artpipe_negres | spice/artpipe_negres.sp | cross-coupled inverter pair with starved tails |
| artpipe_cmfb | spice/artpipe_cmfb.sp | switched-capacitor CMFB, referenced to VCMR |
| artpipe_bootsw | spice/artpipe_bootsw.sp | bootstrapped CMOS switch with a shared gate node, whose bottom plate is released before its gate rises |
| artpipe_sampler | spice/artpipe_sampler.sp | input and top-plate switches of one stage |
| artpipe_capdac | spice/artpipe_capdac.sp | cap_cmim units, reference, feedback and equalize switches; the reference switches close and the equalizer opens on p2late, after the feedback switches have closed (its p1 port has no load inside the cell) |
| artpipe_comparator | spice/artpipe_comparator.sp | dynamic latch comparator with held outputs |
| artpipe_ladder | spice/artpipe_ladder.sp | rppd threshold ladder |
| artpipe_clkgen | spice/artpipe_clkgen.sp | non-overlap generator in sg13g2_stdcell cells |
| artpipe_opamp, artpipe_mdac, artpipe_flash, artpipe_adc | spice/ | levels above the leaf cells |

## Use

Two commands do all set-up on a fresh machine (the kit under PDK_ROOT, the `signoff` tool,
Magic, netgen and KLayout are expected to be installed; other tools come from Debian's packages
when missing):

```
make typ     # the converter at the typical corner: ramp and near-Nyquist sine side by side, then the results table
make test    # tcltest cases of the measurement script and the correction logic's benches
```

| Target | Does | Time |
|---|---|---|
| typ | layout, then ramp and sine at tt on two cores | not timed as a target since gear integration; in the CI run of 05a1efc the ramp at tt took 25.9 minutes (its transistor run 25.2 and the model part 45 s) and the sine 25.0 minutes, side by side with other runs |
| test | tcltest cases and the RTL benches | under a minute |
| corners | the whole sign-off of both configurations | 37 minutes on 8 cores (the whole .ci/run of 05a1efc), where the five converter runs started at once and took 24 to 26 minutes side by side |
| mc SEED=n | opamp_ac at tt with 30 samples of draw n | not timed as a target; opamp_ac runs took 5 s to 19 s each in the CI run of 05a1efc, so about a minute on 8 cores, estimated |
| layout | the drawn cells' Magic scripts into build/layout | about 5 seconds |
| pex | layout, then the op-amp's three cells extracted by Magic with parallel fingers merged, into build/pex | about 7 seconds |
| extract | layout, then signoff's own extraction of the six drawn cells, one device a finger, into build/extracted | a few seconds; drc, lvs and pex of the six cells took 12 to 22 seconds in signoff run |
| layout-png | the picture doc/artpipe_core_layout.png from the drawn cells | about 10 seconds |
| late | one stage at ss, -40 C with the input 0.1 mV either side of the upper comparator's trip | not timed as a target; a run takes about 3.5 CPU minutes |
| settling-mc | the drawn stage's settling row over ten mismatch samples at ss, -40 C and 125 C | not timed as a target; its 20 runs took 2.7 to 3.5 minutes each, four side by side, about 20 minutes (signoff sim on the circuits of commit 9e96cf7) |
| crossed | each block's shortest bench at six crossed corners | not timed as a target; its benches took 27 and 25 minutes in two signoff sim runs on 2 and 3 cores |
| logic | the RTL bench with ideal decisions, the bench around the model and the reset test, in Icarus | under a minute |
| model | the model bench at tt: its block runs, then INL and DNL from a fine ramp and SNDR from a near-Nyquist sine, on the model | about a minute (59 s of wall time on one core in one run of the target on the circuits of commit 05a1efc, after make pex) |
| flow | the stock OpenROAD flow on artpipe_correct, into build/flow | about 1.5 minutes (77 s to 96 s of wall time in four runs of the script on one core while it was written, 91 s in the CI run of commit 05a1efc) |
| datasheet | redraws the datasheet's curves in doc/ from the records of a sign-off run (RUN=folder, default build) | a few seconds |

The times of corners, typ and mc come from the CI run of commit 05a1efc; the others were read off
the runs their rows name or off one run of the target.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed
in signoff/pending, each with its reason, and CI prints that list.

| Configuration | Kind | Holds |
|---|---|---|
| signoff/artpipe.toml | models | every locked row and the project's own rows, at tt, ss and ff; the drawn cells are simulated from their extracted layouts, the rest from schematics |
| signoff/artpipe_core.toml | analog | DRC, LVS and extraction of the six drawn cells, the settling row on the drawn stage at tt, ss and ff, and the planted layout fault |

The model rows (inl, sndr) read the real-number model in model/artpipe_model.sv. Its bench
first runs five block decks (benches/model) at the row's corner and mismatch sample: the six
op-amps in their amplify loops swept at DC through 1 Gohm resistors in the capacitors' ratio, the
six capacitor DACs' units, the fifteen comparators' trip points by bisection, one stage's settling
step and the amplify loop's .noise. The ramp bench runs the transistor converter, then the same
block decks, then the model on the transistor run's own sampling instants and inputs, and
model_agreement is the largest code difference. In those block decks the op-amp's cells come from
their merged extraction and every other cell from its schematic, as in the converter runs. The
logic and flow rows run once, with no corner: the bench around the model and the reset test in
Icarus, and the stock OpenROAD flow at its slow and fast Liberty corners.

The drawn cells are artpipe_ota, artpipe_negres, artpipe_cmfb, artpipe_bootsw, artpipe_sampler
and artpipe_capdac, each a Magic script in layout/. The stage's cells are drawn one by one and
not yet placed together, so the wiring between them in a stage is not in any netlist. In the
converter configuration the op-amp's three cells are simulated from make pex's extraction, which
merges parallel fingers and keeps the schematic's device and net names, so the benches that read
device operating points (opamp_headroom) find every device there. signoff's own extraction, used
in the analog configuration, renumbers devices; where a probe finds nothing the benches name it
and stop with an error, so the row is not measured. The sampler runs from its schematic in the
converter configuration.

## Documents

- doc/datasheet.rst: the converter as a product, its results and its main curves
- doc/design_review.rst: review findings, their fixes and the benches that cover them
- doc/design_failures.rst: design failures met so far, with cause and fix
- doc/simulation_benchmark.rst: CPU time of the benches and of the CI run
- doc/crossed_corners.rst: each block's shortest bench at corners beyond the locked three
- doc/artpipe_core_layout.png: the drawn cells, drawn by make layout-png
