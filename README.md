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

RESULTS_TABLE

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
| artpipe_bias | spice/artpipe_bias.sp | cascode mirrors from IREF, VCMI replica |
| artpipe_ota | spice/artpipe_ota.sp | folded cascode, common-source second stage, cascode compensation |
| artpipe_negres | spice/artpipe_negres.sp | starved cross-coupled inverter pair |
| artpipe_cmfb, artpipe_cmref | spice/ | switched-capacitor CMFB and its reference |
| artpipe_bootsw | spice/artpipe_bootsw.sp | bootstrapped CMOS switch with a shared gate node |
| artpipe_sampler | spice/artpipe_sampler.sp | input and top-plate switches of one stage |
| artpipe_capdac | spice/artpipe_capdac.sp | cap_cmim units, reference, feedback and equalize switches |
| artpipe_comparator | spice/artpipe_comparator.sp | dynamic latch comparator with held outputs |
| artpipe_ladder | spice/artpipe_ladder.sp | rppd threshold ladder |
| artpipe_clkgen | spice/artpipe_clkgen.sp | non-overlap generator in sg13g2_stdcell cells |
| artpipe_opamp, artpipe_mdac, artpipe_flash, artpipe_adc | spice/ | levels above the leaf cells |

## Use

Two commands do all set-up on a fresh machine (the kit under PDK_ROOT and the `signoff` tool
are expected to be installed; other tools come from Debian's packages when missing):

```
make typ     # the converter at the typical corner: ramp and near-Nyquist sine, with the results table
make test    # tcltest cases of the measurement script and the correction logic's benches
```

Other targets: `make corners` (the whole sign-off, every bench at tt, ss and ff), `make mc SEED=n`
(op-amp mismatch samples with another draw), `make logic` (the RTL benches in Icarus).

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. `signoff run
signoff/artpipe.toml` runs every bench at the specification's corners and holds each figure to
its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN
has failures that are all listed in signoff/pending, each with its reason, and CI prints that list.

Figures come from the schematic (with estimated wire loads) unless marked otherwise. No layout or
model exists yet, so every row that the specification asks from an extracted netlist or from
the model stands in signoff/pending.

## Documents

- doc/design_review.rst: review findings, their fixes and the benches that cover them
- doc/design_failures.rst: design failures met so far, with cause and fix
- doc/simulation_benchmark.rst: CPU time of the converter runs
