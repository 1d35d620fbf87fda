# SHA front-end track-and-hold on IHP SG13G2

A fully differential flip-around track-and-hold at 10 MS/s, the low-noise front end of a 12-bit pipeline ADC in
an image-sensor readout. It is built from the 1.2 V core devices of IHP SG13G2. Each side samples its input on
2.0 pF of cap_cmim through a bootstrapped switch, with the top plate held at vsum (0.3 V) by the summing-node
switch S_bp. S_bp opens on the advanced phase ph1a, before the input switch opens on ph1, so the sample instant
and its charge injection do not depend on the signal. In hold the bottom plates are flipped onto the outputs of a
folded-cascode OTA with PMOS input and gain-boosted cascodes, which restores the sampled charge with a gain of one. A switched-capacitor
CMFB sets the output common mode to vcm (0.6 V). The supply is 1.08 to 1.32 V and the temperature -40 to 85 C.

```
  inp ──[S_in, boot, ph1]──┬── Cs ──┬── xp ──┐   ┌────────────┐
                           └──[S_fb, boot, ph2]──┼───┤- folded    ├── outp ─┬─ Cn ─┬─ next stage (ph2, ph2a)
                                   [S_bp, ph1a] to vsum │  cascode   │        │
  inn ── mirror of the above ─────────────── xn ─┴───┤+ OTA       ├── outn ─┴─ [S_rst, boot, ph1]
                                                      └──┬──────┬──┘
  clk ─► clkgen ─► ph1 ph1a ph2 ph2a    vcm, preset ─► SC CMFB   bias ─► vbp vbpc vbnc vbref vsum
  pd, por ─► seq (logic) ─► preset, ready                         ▲ pd
```

The datasheet, doc/datasheet.rst, gives the ports, timing, wake-up and power-up, the performance table and the
main curves.

## Results

The figures below come from the clean-clone run of commit ee2b60f (`bash .ci/run` with an empty HOME and the lock
beside it), which exited 0 in 2150 s. It ended SIGNOFF PASS for signoff/sha_core.toml, signoff/ota.toml and
signoff/cmfb.toml, and SIGNOFF OPEN for signoff/sha.toml with one open item on the pending list: the wake bench
gives no figure at ss_cold, where its operating point in power-down does not converge with the extracted boosted
OTA (doc/failures.rst). Every other row and the goal of signoff/sha.toml are met, the model's SFDR at tt within
1.2 dB of the transistors'. The clean-clone run of commit dd1940e, whose only change besides documents is that the
power bench's post script calls the wake bench's crossing finder, exited 0 in 2214 s with the same verdicts and
every figure of signoff/sha.toml equal.
The benches of the whole circuit simulate the core, the OTA and the
CMFB from their extracted layouts (capacitance only, each device's fingers joined by layout/merge.py) and the other
blocks from their schematics, with estimated wire loads on the top-level routes between the blocks, which no
extraction covers yet; signoff's table calls such a mix "schematic". Noise is an estimate: 2kT(Cs + Cp)/Cs² for the
charge that S_bp freezes on the summing node, with Cs and Cp fitted to the AC current into that node at the
sampling instant, plus the hold-phase OTA noise from .noise. At ss_cold the operating points of the hold, sfdr and
phases benches, of the core alone and of the CMFB alone converge only through ngspice's transient fallback, which
signoff notes; the hold, sfdr and phases benches start with the CMFB preset, so that the fallback finds the
outputs at vcm.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99967 | V/V | tt | 0.99967 | 0.99967 | met on the schematic |
| Hold gain | at least 0.99, at most 1.01 | 0.99952 | V/V | ff_hot | 0.99952 | 0.99978 | met on the schematic |
| SFDR at 4.609 MHz full scale, typical corner | at least 70 | 113.25 | dBc | tt | 113.25 | 113.25 | met on the schematic |
| SFDR at 4.609 MHz full scale | at least 70 | 100.11 | dBc | ss_cold | 100.11 | 116.03 | met on the schematic |
| SFDR at 4.609 MHz full scale, mismatch samples | at least 70 | 110.72 | dBc | tt sample 1 | 110.72 | 114.33 | met on the schematic |
| SFDR stretch target | at least 76 | 100.11 | dBc | ss_cold | 100.11 | 116.03 | met on the schematic (stretch) |
| Settling error at the end of hold | at most 100 | 3.7 | uV | ss_cold | 0.8 | 3.7 | met on the schematic |
| Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 107.24 | uV | tt temp=85 | 98.261 | 107.24 | met on the schematic |
| Phase margin of the hold feedback loop | at least 55 | 81.616 | deg | ff_hot | 81.616 | 84.029 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 61.79 | deg | ff_hot | 61.79 | 74.378 | met on the schematic |
| Output common-mode error from 0.6 V | at most 20 | 4.9634 | mV | ss_cold | 2.6393 | 4.9634 | met on the schematic |
| Output common-mode error from 0.6 V, mismatch samples | at most 20 | 4.0117 | mV | tt sample 5 | 2.2765 | 4.0117 | met on the schematic |
| Input-referred offset, sigma over mismatch samples (reported only) | no limit | 0.59184 | mV | tt, sigma of 8 samples | 0.59184 | 0.59184 | measured on the schematic (stretch) |
| Lead of the advanced phase over the input-switch phase | at least 0 | 1.2763 | ns | ff_hot | 1.2763 | 1.4922 | met on the schematic |
| Power-down release to first settled sample | at most 1000 |  | ns |  |  |  | not measured |
| Active power | at most 3 | 2.2386 | mW | tt | 2.2386 | 2.2386 | met on the schematic |
| Power-down current (vdd and vcm) | at most 5 | 4.877 | uA | ff_hot | 4.877 | 4.877 | met on the schematic |
| Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | tt | 1 | 1 | met on the schematic |
| Model SFDR at 4.609 MHz full scale, typical corner | at least 70 | 112.08 | dBc | tt | 112.08 | 112.08 | met on the schematic |
| Failed checks of the sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the sequencer bench | at least 1 | 2692 |  | tt | 2692 | 2692 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 23.987 | ns | tt | 23.987 | 23.987 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 0.3826 | ns | tt | 0.3826 | 0.3826 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 24.602 | ns | tt | 24.602 | 24.602 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.0979 | ns | tt | 0.0979 | 0.0979 | met |
| OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 72.261 | dB | ff_hot | 72.261 | 77.37 | met on the schematic |
| SFDR at 4.609 MHz full scale, ff at 85 C and 1.08 V | at least 70 | 118.09 | dBc | ff_hot vdd=1.08 | 118.09 | 118.09 | met on the schematic |
| SFDR at 4.609 MHz full scale, ss at 85 C and 1.08 V | at least 70 | 101.62 | dBc | ss_cold temp=85 | 101.62 | 101.62 | met on the schematic |
| Power-down release to first settled sample, ss at 85 C and 1.08 V | at most 1000 | 800.59 | ns | ss_cold temp=85 | 800.59 | 800.59 | met on the schematic |
| Power-down release to first settled sample, ff at 85 C and 1.08 V | at most 1000 | 800.33 | ns | ff_hot vdd=1.08 | 800.33 | 800.33 | met on the schematic |
| Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 101.2 | uV | ss_cold temp=85 | 101.2 | 101.2 | met on the schematic |
| Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.72 | uV | ff_hot temp=85 | 114.72 | 114.72 | met on the schematic |
| Error of the first sample after a 10% over-range, full-scale step back | at most 100 | 4.2 | uV | ss_cold | 1.3 | 4.2 | met on the schematic |
| Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 67.863 | mV | ss_cold | 67.863 | 130.37 | met on the schematic |
| Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 79.602 | mV | ff_hot vdd=1.08 | 79.602 | 79.602 | met on the schematic |
| Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4992 | V | ff_hot | 1.3144 | 1.4992 | met on the schematic |
| Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 10.739 | us | ff_hot | 10.739 | 17.908 | met on the schematic |
| Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 27.884 | us | ss_cold | 16.403 | 27.884 | met on the schematic |
| Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 6.0928 | us | ff_hot temp=-40 | 6.0928 | 6.0928 | met on the schematic |
| Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 39.704 | us | ss_cold temp=85 | 39.704 | 39.704 | met on the schematic |
| Power-on reset cell supply current once settled | at most 100 | 12.803 | nA | ff_hot | 0.25691 | 12.803 | met on the schematic |

The wake-up at tt and ff_hot is 800.33 and 800.19 ns in the same run (the row has no figure while ss_cold has
none). The hold bench prints the boosters' largest output excursions in a full-scale hold: 373, 419 and 343 mV for
the NMOS boosters at tt, ss_cold and ff_hot, held about 0.1 V under their operating points by the clamps after a
dip of about 2 ns, and 55 mV for the PMOS boosters, with the error halfway through the hold at 0.7, 2.1 and 0.5 mV.
The OTA's gain over the swing is 75.0, 77.4 and 72.3 dB at tt, ss_cold and ff_hot, so the design target of 74 dB,
which the gain-of-two mode needs, is not reached at ff_hot. The noise at tt, 85 C is 107.2 uV, of which the boosters
give 24.0 uV, against a design target of 106 uV (not reached), and 114.7 uV at ff, 85 C against a target of 115 uV.
The power-down current at ff_hot, from vdd and vcm together, is 4.88 uA with the clock running and 4.23 and
4.14 uA with it stopped low and high, against 5 uA, and vcm supplies 0.28 uA of it. The aim of 3 uA is not reached:
the boosters' PMOS current sources leak about 1 uA, the bias core's long NMOS devices 0.8 uA, and the clock
running into seq's synchroniser adds 0.65 uA. The active power at tt is 2.24 mW, of which the boosters, their
clamps and references take about 0.6 mW. The bias start-up's margin, injection_off_mv of the startup bench, is 298,
354 and 260 mV at tt, ss_cold and ff_hot.

The drawn blocks alone (signoff/sha_core.toml, signoff/ota.toml and signoff/cmfb.toml, in the same clean-clone run)
each end SIGNOFF PASS: DRC with zero errors, LVS match, extraction, the layout faults of the core and the OTA caught
by LVS, and their own rows, on Magic's netlists:

| row | limit | worst | where | best | unit | netlist |
|---|---|---|---|---|---|---|
| SFDR of the charge sampled by the core alone at 4.609 MHz full scale | at least 70 | 98.929 | ss_cold | 113.29 | dBc | extracted core alone |
| Phase margin of the drawn OTA alone in the hold feedback network | at least 55 | 79.457 | ff_hot | 82.109 | deg | extracted OTA alone |
| Output common-mode error from 0.6 V at the end of hold, the drawn CMFB alone | at most 20 | 3.8013 | ss_cold | 1.6086 | mV | extracted CMFB with the OTA, core and bias schematics |

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C,
bcs). The rows of the project's own are the OTA gain over the output swing (ota_gain_swing), the lowest
summing-node voltage after the flip (summing_node_min, and at ff, 85 C, 1.08 V), SFDR at the two hot, low-supply
crossings (sfdr_fast_hot_low_supply, sfdr_slow_hot_low_supply), noise at ss and ff at 85 C (noise_slow_hot,
noise_fast_hot), the wake-up at the two hot, low-supply crossings (wake_slow_hot_low_supply,
wake_fast_hot_low_supply), the bootstrapped switch's largest gate-source voltage (bootsw_vgs), the power-on
reset's hold time and idle current (por_hold_min, por_hold_max, their two crossings, por_idle), and the first
sample after a 10% over-range (overrange_recovery). The shortest bench of each block, hold and phases among them,
ran at the crossings of the specification's ranges on commit ee2b60f (doc/crossings.rst, with the por bench), and
the block benches with the noise bench on the same commit (doc/crossings_blocks.rst), all outside CI. At the
crossings every row is met: the OTA gain is 70.2 dB at worst (sf, 85 C, 1.08 V), the settling error 13.6 uV at
worst (ff, 85 C, 1.08 V), the output common mode 4.3 mV from 0.6 V at worst (ss_bcs), the noise 114.8 uV at most
(ff, 85 C, 1.08 V) and the power-on reset is held 2.6 us at least (ff, -40 C, 1.08 V) and 39.7 us at most (ss,
85 C, 1.08 V). The 30-sample mismatch run of the hold bench (offset sigma 0.94 mV, worst output common mode
3.9 mV, doc/mismatch.rst) ran on commit a70cb9c, before the CMFB was redrawn, and has not been run again; the
por bench's own crossings document (doc/crossings_por.rst) is from commit b22d91d.

![core layout](doc/sha_core_layout.png)

## Use

Two commands on a fresh machine:

| command | what it does |
|---|---|
| `make` | places and routes the sequencer with the stock OpenROAD flow and writes its routed netlist (build/seq.spice), draws the core, the OTA and the CMFB (build/gds) with their joined netlists (build/merged) and runs the SFDR bench at tt, printing its figures |
| `make check` | the tests of the post scripts and design scripts, then `signoff run` on every configuration in signoff/, then the pending list (what CI runs) |

Other targets:

| command | what it does |
|---|---|
| `make seq` | runs seq through the stock OpenROAD flow up to the routed result (syn/flow.py --route, in build/flow) and writes build/seq.spice from its routed netlist, with the kit's pin order (write_cdl) and the ports clk pd por preset ready vdd vss |
| `make layout` | draws the core, the OTA and the CMFB (layout/sha_core.py, ota.py, cmfb.py) and redraws their pictures in doc/; extracts each with `signoff extract` and joins the parallel fingers of each device (layout/merge.py) into build/merged, the netlists that the whole-circuit benches simulate |
| `make tables` | the gm/ID tables over VDS, VSB and length, and the inverter-delay tables (design/gmid.py, design/delay.py, into build/tables) |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, into doc/crossings.rst (outside CI) |
| `make mismatch` | the hold bench on 30 fixed-seed mismatch samples at tt, into doc/mismatch.rst (outside CI) |
| `make spectra` | the model's SFDR, SNDR and noise floor over eight tones and six amplitudes, 4096 samples each, into doc/spectra.rst and doc/model_sfdr.png, from the parameters of a model bench run (`RUN=folder`) or of a new fit at tt (outside CI) |

`python3 design/ota_sizing.py` and `python3 design/bias_sizing.py` derive the OTA and bias sizes from the tables
and print a summary that matches the netlists. `python3 tools/plots.py` redraws the plots of doc/ from a sign-off
run (`--run FOLDER` names the spec folder of another run, `--only loop noise` draws some of them), and
`python3 tools/runtimes.py` lists the wall time of its bench runs.

One bench runs by hand at one corner with `signoff sim signoff/sha.toml hold --corner tt` (after `make seq layout`);
`--samples 0` leaves out the mismatch samples and `--at vdd=1.08 --at temp=85` moves the corner's supply and
temperature. The assembled deck of each run is build/signoff/sha.sim.hold/spec/hold/tt/run.sp, beside its log
run.log and the records that the post scripts read. The core alone runs with
`signoff sim signoff/sha_core.toml core --corner tt`, the OTA alone with
`signoff sim signoff/ota.toml ota_alone --corner tt` and the CMFB alone with
`signoff sim signoff/cmfb.toml cmfb_alone --corner tt`.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys, OpenROAD,
the stock OpenROAD flow under FLOW_HOME, Icarus Verilog, KLayout and its Python module ($PYTHON_EXE) and IHP SG13G2
under PDK_ROOT. signoff judges every row of the specification
over corners and mismatch. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Blocks

| block | file | function |
|---|---|---|
| sha | spice/sha.spice | top level: clkgen, sha_analog and por |
| sha_analog | spice/sha_analog.spice | bias, core, OTA and CMFB with the wire loads of the top-level routes; the static benches use it too |
| sha_core | spice/sha_core.spice, layout/sha_core.py | input, summing-node, feedback and reset switches, the summing-node switch driver, 2 x 8 units of 250 fF Cs in a common-centroid array with a dummy ring, Cn of 7.0 pF a side (8 units of 875 fF); drawn and extracted |
| bootsw | spice/bootsw.spice | bootstrapped NMOS switch, 1.95 pF boot capacitor, pgate kicked off before the gate falls, bottom plate discharged late, pgate's return path with its PMOS in an n-well of its own |
| ota | spice/ota.spice, layout/ota.py | folded cascode, PMOS input, tail 700 uA, branches 200 uA, a booster on each cascode (five-transistor with a clamp on the NMOS cascodes, folded cascode on the PMOS cascodes); drawn and extracted |
| cmfb | spice/cmfb.spice, layout/cmfb.py | switched-capacitor CMFB, Cc = 600 fF and Cr = 1.2 pF, each as four units, preset while preset is high, the outputs held at vcm from the pd release until preset falls and pulled to ground while pd is high; drawn and extracted |
| bias | spice/bias.spice | constant-gm reference on rsil, start-up and power-down, tracking cascode biases, vbref replica, vsum divider |
| clkgen | spice/clkgen.spice | non-overlapping phases with ph1a and ph2a leading by about 1.2 ns, pd gate |
| por | spice/por.spice | power-on reset: eight long PMOS in series charge 2 pF, a Schmitt trigger with a latch back onto the capacitor, no static current |
| seq | rtl/seq.sv | pd synchroniser, count behind sg13g2_lgcp_1 with the clock tree behind the gate, preset released on the third counted edge, ready on the fifth |
| sha_model | model/sha.sv | real-number model of sha in Icarus, with seq and a power-on reset, fitted by the model bench (doc/model.rst) |

## Layout

The core, the OTA and the CMFB are drawn by short gdstk scripts from the kit's PCells (layout/sha_core.py, ota.py
and cmfb.py, with the shared helpers in layout/draw.py), each DRC clean and LVS matched in its own configuration of
kind analog. The whole-circuit benches simulate their extractions (capacitance only). Magic writes one device a
finger, 1136 transistors for the OTA, so layout/merge.py joins the fingers of each device into one instance with a
multiplier and the average junction areas, keeping every capacitor. With the OTA and the core joined, the hold
bench's deck at tt ran in 50 s against 223 s with Magic's netlists of both, and gave the same figures
(doc/failures.rst). The configurations of the blocks alone keep Magic's own netlists.

| block | size | matching | extracted wiring (capacitance only) |
|---|---|---|---|
| sha_core | 495.8 x 191.7 um | Cs in a common-centroid 4 x 4 array with a dummy ring, the two bottom-plate lines under each row crossed on the axis so that bpn's wiring mirrors bpp's, Cn blocks mirrored | bpp / bpn 209.76 / 209.77 fF (99.66 / 99.66 fF to vss), outp / outn 111.12 / 111.12 fF, xp / xn 76.36 / 76.73 fF, 1663 fF in all |
| ota | 242.9 x 192.9 um | input pair in ABBA over BAAB units of 8 fingers between the tail halves, fold sources, NMOS cascodes, PMOS sources and PMOS cascodes each ABBA over BAAB in two rows, dummies at every row end and tie rings around each group, the boosters beside the cascodes in cells of their own with the b side's cells the mirror images of the a side's about the axis, each booster's input pair ABBA, the clamps beside the NMOS boosters | inp / inn 41.59 / 41.57 fF, outp / outn 197.18 / 197.15 fF, fa / fb 285.38 / 285.21 fF, pa / pb 281.28 / 280.61 fF, gna / gnb 118.09 / 118.20 fF, gpa / gpb 150.49 / 150.78 fF, every booster net equal to its twin (table below), 3994 fF in all |
| cmfb | 153.6 x 184.4 um | Cc and Cr each as four units in ABBA over BAAB arrays with a dummy ring on vss, the two sides' switches one cell and its mirror, vcmc down the axis to both sense arrays, its track between two static ones | vcmc 67.56 fF, outp / outn 71.22 / 71.28 fF, rap / ran 93.54 / 93.55 fF, rbp / rbn 68.23 / 68.15 fF, prp / prn 12.57 / 12.57 fF |

The core's row is from `make layout` at commit 37bf595, whose `signoff run signoff/sha_core.toml` ended SIGNOFF
PASS with core_sfdr 113.29, 98.929 and 101.59 dBc at tt, ss_cold and ff_hot. Before it, bpp's line was the near
one under rows 0 and 2 and the far one under rows 1 and 3, so only bpp ran beside the vss ring under the last row;
bpp had 100.03 fF to vss and bpn 98.02 fF, and core_sfdr was 112.84, 96.211 and 101.61 dBc (same bench).

The CMFB's row is from `make layout` at commit eaa7e69 (Magic's capacitors summed per net). Its switch row holds
the output preset switches with their NMOS stacks (prp and prn are the stacks' middle nodes), the gate that closes
them only while pd is low, and the pull-downs that ground the outputs in power-down.

The OTA's core takes the middle of its block, with the PMOS sources and cascodes at the top, the input pair
between the tail halves and the NMOS cascodes over the fold sources. The PMOS boosters sit beside the PMOS rows and
the NMOS boosters with their clamps beside the NMOS rows. A channel of metal4 buses between the core and each side's
boosters carries the nets that they share, and the booster bias and the two replicas are split in halves between
the two sides' cells. Every internal net is labelled with its schematic name, so the extracted netlist keeps the
names that the benches and benches/otaop.py read.

The OTA's layout fault (tests/faults/ota_pair_drain.patch) puts the drain of one 8-finger unit of the input pair
on the other side's fold node, and LVS catches it in signoff/ota.toml. In the clean-clone run of 55f1a5c
`signoff run signoff/ota.toml` ended SIGNOFF PASS, with zero DRC errors, LVS matching 51 devices and 10 ports, the
fault caught by LVS and the phase margin of the extracted OTA alone at 79.46 to 82.11 degrees over the three
corners. The extracted wiring of each twin pair of nets is equal within 1 fF (Magic's capacitors summed per net, fF):

| nets | a side | b side | between them |
|---|---|---|---|
| outp / outn | 197.18 | 197.15 | 40.35 |
| inp / inn | 41.59 | 41.57 | 8.19 |
| fa / fb | 285.38 | 285.21 | 60.77 |
| pa / pb | 281.28 | 280.61 | 57.17 |
| gna / gnb | 118.09 | 118.20 | 10.42 |
| gpa / gpb | 150.49 | 150.78 | 19.65 |
| bnta, bnma, bnka / b side | 95.95, 35.55, 24.15 | the same | |
| bpoa, bpda, bpma, bpta / b side | 59.90, 60.63, 24.13, 109.66 | the same | |

![OTA layout](doc/ota_layout.png)

![CMFB layout](doc/cmfb_layout.png)

## Power-on reset

The por cell holds seq cleared while the supply comes up, because seq has no reset of its own and its flops start
in any state when pd is low at power-up. Eight 10 um PMOS in series charge 2 pF (ramp) from vdd. They conduct
only once vdd passes the PMOS threshold, so ramp stays near ground while vdd rises, and por, the buffered output
of a Schmitt trigger on ramp, follows vdd. When ramp passes the trigger's upper threshold, por falls, a PMOS
latches ramp to vdd and the stack, whose gates follow the inverted trigger output, turns off. A 97 fF capacitor
from the trigger's output to vdd makes it flip in 13 to 54 ns instead of 2 ns or less, because ngspice's Newton
iterations did not always converge over the faster flip (doc/failures.rst). The trigger's input
then sits at the rail and the cell draws leakage alone. The latch also keeps por low through supply noise and
dips, so it never chatters.

The cell serves supply ramps from 0 to vdd in 1 ns to 50 us. Over that range por stays high until vdd has
reached 1.08 V and for the times below after it. The figures come from benches/por.sp on the schematic, run with
`signoff sim signoff/sha.toml por --corner CORNER --samples 0` on commit b22d91d, which also runs the two
crossings. The current is the bench's idle_na, the larger of the two cells'. At the crossings of
doc/crossings_por.rst the cell is held 2.6 us (ff, -40 C, 1.08 V) to 39.7 us (ss, 85 C, 1.08 V).

| corner | held after 1.08 V, 50 us ramp | held after 1.08 V, 1 ns ramp | current once settled |
|---|---|---|---|
| tt | 14.0 us | 21.2 us | 0.58 nA |
| ss_cold | 17.9 us | 27.9 us | 0.26 nA |
| ff_hot | 10.7 us | 16.4 us | 12.8 nA |
| ff, -40 C, 1.32 V | 6.1 us | 11.6 us | 1.1 nA |
| ss, 85 C, 1.08 V | 28.7 us | 39.7 us | 0.50 nA |

A ramp faster than 1 ns behaves as the 1 ns ramp, with por a few ns behind vdd. On a ramp slower than 50 us the
delay runs out while vdd is still rising, so por can fall below 1.08 V (at about 0.97 V for a 100 us ramp at ff,
-40 C). The flops of seq are cleared by then and should keep their state as vdd rises further, which has not been
simulated, so the system should hold pd high until the supply is within range on such ramps.

When the supply is removed, ramp follows vdd down through the latch to 0.2 to 0.4 V and then discharges by
leakage. With 1 ns edges, 1 us at 0 V gives por again, held 7.8 us (ff, -40 C) to 20.8 us (ss, 85 C), and so does
a 10 us dip to 0.3 V at every corner. With 10 us edges neither a dip nor a removal of the supply gives a new por.
These cases were run with the cell alone on the schematic at the five corners above, outside the bench, so the
system should hold pd high through any dip of the supply.

## Ports

| port | direction | range | description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply and ground, shared with the logic |
| inp, inn | input | 0.6 V common mode, 0.8 Vpp differential | from a 100 ohm source each |
| outp, outn | output | 0.4 to 0.8 V each | held output into the next stage; at ground while pd is high |
| clk | input | 0 to vdd, 10 MHz | high is sampling |
| vcm | input | 0.6 V | common-mode reference of the CMFB; supplies 0.28 uA in power-down at ff_hot (power bench, clean-clone run of ee2b60f) |
| pd | input | 0 to vdd | power-down, active high, asynchronous |
| por | output of sha, input of seq | 0 to vdd | power-on reset, high from power-up until 2.6 to 40 us after vdd reaches 1.08 V; seq clears on it as on pd |
| preset | output of seq, input of sha | 0 to vdd | high in power-down and for the first three counted edges; the CMFB is preset while it is high |
| ready | output of seq | 0 to vdd | samples are valid, from the fifth counted edge after the synchronised release |
| ph2, ph2b, ph2a | output | 0 to vdd | the next stage's sampling phase, its complement and its advanced phase |

## Benches

Every bench drives the inputs through 100 ohm and the clock with 200 ps edges, and loads the outputs with the next
stage's sampling network (a bootstrapped switch on ph2 into 2.0 pF, far plate to a 0.3 V reference through an NMOS
on ph2a, as in the MDAC that follows). The hold, sfdr, phases and overrange benches hold preset high for the first clock period, as seq does after power-up,
and release it just after the clock edge at 100 ns; the wake and power benches drive it from seq.

| bench | deck | figures |
|---|---|---|
| hold | benches/hold.sp | gain, settle_uv (against a hold stretched to 1 us), drift_uv (that hold from 250 ns to 1 us), cm_mv, offset_mv; mid_uv, the error halfway through a hold, and boost_n_mv and boost_p_mv, the largest excursion of the NMOS and PMOS boosters' outputs from their values in the stretched hold |
| sfdr | benches/sfdr.sp, benches/sfdr.py | sfdr_dbc from 128 held samples of a 4.609375 MHz tone, after 12 discarded; held_gain, the held tone over the source's |
| noise | benches/noise.sp, benches/noise.py | noise_uv, the sampled term 2kT(Cs + Cp)/Cs² (sampled_uv) with Cs and Cp fitted to the AC current into the summing nodes at the sampling instant from 1 to 20 MHz (cs_pf, cp_pf), and the hold's OTA term (ota_uv) read across the next-stage capacitors, with each device group's share (pair_uv, fold_uv, ncas_uv, pmos_uv, boost_uv for the boosters with their clamps and references, switches_uv, cmfb_uv, bias_uv, other_uv); beta (hold feedback factor at 100 MHz); the output density into noise.txt |
| loop | benches/loop.sp, benches/loop.py | pm_deg, cm_pm_deg by double injection, differential at the OTA inputs, common mode at the CMFB output |
| phases | benches/phases.sp | advance_ns (the summing-node switch driver's output against the input switch's gate), sum_min_mv |
| overrange | benches/overrange.sp | recover_uv, the worse of recover_pos_uv and recover_neg_uv. Each is the first sample back at the opposite full scale (-0.4 V or +0.4 V differential) after five held 10% over it (+0.44 V or -0.44 V), against the same input two samples later, read 300 ns into a stretched hold. over_pos_mv and over_neg_mv are the last over-range samples |
| wake | benches/wake.sp, benches/wake.py | wake_ns, the later of two releases of pd, 0.2 ns after and 1 ns before a rising clock edge, each from the operating point in power-down, with the routed netlist of seq and its por input low |
| power | benches/power.sp, benches/power.py | active_mw over the six clock periods before pd rises at 1.8 us, with ready high; pd_ua, the largest of pd_run_ua (2.9 to 3.6 us, the clock running), pd_low_ua (3.85 to 4.4 us, the clock stopped low) and pd_high_ua (4.6 to 5.2 us, stopped high), each the current from vdd and from vcm together; pd_vcm_ua, the largest from vcm; pd released again 1 ns before a rising edge, after which ready must rise; with the routed netlist of seq and its por input low |
| startup | benches/startup.sp | start_ratio of the bias alone |
| por | benches/por.sp | hold_min_us, hold_max_us (por held after vdd passes 1.08 V, over a 1 ns and a 50 us ramp), idle_na (its current over the last 5 us of the 100 us run, after both releases) |
| ota | benches/ota.sp, benches/ota.py | a0_db, gain_swing_db (on a sweep 25% past the ends of the swing, 2000 points); from the post script, gamma_nf, and the current, gm/ID and least vds - vdsat of each device (its fingers added) at the centre and both ends of the swing as diagnostic lines |
| bootsw | benches/bootsw.sp, benches/bootsw.py | ron_max_ohm, ron_min_ohm over the 0.4 to 0.8 V input, q_in_fc, q_out_fc, kick_mv; from the post script, which reads the devices of spice/bootsw.spice, vgs_max_v and vds_max_v over every device, and pgate_lag_mv, the largest lag of pgate behind the input while on, over a full-scale tone |
| seq | benches/seq.sv, benches/icarus.py | failures, checks: rtl/seq.sv inside the real-number model (model/sha.sv, noise off) in Icarus |
| reset | benches/reset.sv, benches/icarus.py | unknown_bits of preset and ready in Icarus: pd high from time zero with the clock running and stopped, and power-up with pd low behind por |
| flow | syn/flow.py, syn/config.mk, syn/seq.sdc, syn/sta.tcl | violations (detailed routing, antennas and the kit's DRC), setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns |
| model | model/fit.py, model/ota_curve.sp, model/step.sp, with benches/loop.sp, noise.sp and core.sp | sfdr_dbc of the real-number model, noise off, by the definition of the sfdr bench; the fitted OTA gain, tau, slew, OTA noise and switch terms |
| core (signoff/sha_core.toml) | benches/core.sp, benches/core.py | sfdr_dbc of the charge that the extracted core alone samples and flips, read at xp and xn |
| ota_alone (signoff/ota.toml) | benches/ota_alone.sp, benches/ota_alone.py | pm_deg of the extracted OTA alone in the hold network: Cs 2.0 pF (8 cap_cmim units), 0.11 pF more on each summing node for the switches and wiring, Cn 7.0 pF and the next stage's 2.0 pF, bias from its schematic, an ideal common-mode loop at the CMFB's dc law, the loop broken by double injection at the OTA inputs |
| cmfb_alone (signoff/cmfb.toml) | benches/cmfb_alone.sp | cm_mv, the worst output common-mode error from vcm at the end of holds 15 to 26, with the extracted CMFB clocked by ph1 and ph2, the core, OTA and bias from their schematics and the outputs stepping between +-0.4 V differential every hold |

The noise and loop benches give the floating nodes a dc level with noiseless elements and give no figure unless
the operating point has the output common mode within 20 mV of 0.6 V, every OTA device saturated, each clamp's
injector off (under 0.1 uA) and the bottom plates within 1 mV of the outputs. A clamp's sense device rests in
triode by design and is not held to saturation. The OTA checks name each device's part by its gate and terminal
nets (benches/otaop.py), so they hold for the schematic and for the extraction, whose devices ngspice renumbers. The wake post script gives no figure unless the first hold flagged ready and the
three after it are within 100 uV of their final values and 20 mV of the common mode.

The sequencer bench releases pd at ten phases of the clock period and checks that ready rises on exactly the seventh
rising edge after each release (two synchroniser edges and five counted ones), and that the first sample it flags
is within 100 uV of the same input held 40 samples later. It also checks that pd lowers ready at once with the
clock stopped high or low, that a pd pulse shorter than a period restarts the count, that a clock stopped in
power-down does no harm, and that ready is known at every clock edge from power-up with pd low, which the model's
power-on reset covers.

The flow bench runs the stock OpenROAD flow (platform ihp-sg13g2, CORNERS slow and fast) in its own folder, then
the kit's KLayout DRC and OpenSTA at each corner alone. The DRC leaves out the density rules, which hold for the
filled chip and not for a 115 um block. Timing reads OpenRCX parasitics scaled by 1.1 at the slow corner and 0.9 at
the fast one, with the SDC's 5% derate, early and late. pd and por are asynchronous, so the SDC bounds them at
25 ns to the reset pins and checks no hold on them.

## Run times

Wall time of each bench run of the clean-clone run of commit ee2b60f (`bash .ci/run` on 8 cores), read from its run
folders by tools/runtimes.py. The four configurations ran side by side, eight runs at a time each, with nothing
else on the machine. The whole .ci/run took 2150 s (35.8 minutes), inside the 45-minute aim; the spec of sha.toml
took 1786 s and its faults 226 s. The sfdr runs are the longest, 928 s of ngspice's analysis time for the first
mismatch sample at tt.

| bench | tt | ss_cold | ff_hot | mismatch and other runs |
|---|---|---|---|---|
| bootsw | 7 s | 7 s | 7 s |  |
| hold | 161 s | 176 s | 165 s | 8 runs, 79 to 141 s |
| loop | 16 s | 23 s | 18 s |  |
| noise |  |  |  | 4 runs, 9 to 25 s |
| ota | 24 s | 23 s | 25 s |  |
| overrange | 91 s | 98 s | 84 s |  |
| phases | 106 s | 124 s | 114 s | 1 runs, 90 to 90 s |
| por | 4 s | 4 s | 5 s | 2 runs, 4 to 5 s |
| power | 472 s |  | 448 s |  |
| sfdr | 906 s | 924 s | 866 s | 6 runs, 638 to 931 s |
| startup | 1 s | 2 s | 1 s |  |
| wake | 583 s | 81 s | 533 s | 2 runs, 493 to 517 s |

The wake run at ss_cold stopped at its operating point (above), which is why it is short.

## Documents

- doc/datasheet.rst: the datasheet, with its curves.
- doc/design_review.rst: the review findings and the run or test that covers each.
- doc/failures.rst: the design failures met, with their causes and fixes, and the attempts on the rows still open.
- doc/crossings_blocks.rst: the block benches (ota, startup, bootsw, loop, noise) at the crossings of the
  specification's ranges on the present circuit, written by
  `python3 tools/crossings.py --benches ota startup bootsw loop noise --out build/crossings_blocks --doc doc/crossings_blocks.rst`.
- doc/crossings.rst: the shortest bench of each block (ota, startup, bootsw, por, loop, phases, hold) at the same
  crossings on the present circuit, written by `make crossings` (tools/crossings.py).
- doc/crossings_por.rst: the por bench at the same crossings, written by
  `python3 tools/crossings.py --benches por --out build/crossings_por --doc doc/crossings_por.rst`.
- doc/mismatch.rst: the hold bench on 30 mismatch samples, written by `make mismatch` (tools/mismatch.py).
- doc/model.rst: the real-number model, its parameters and how the model bench fits them.
- doc/spectra.rst and doc/model_sfdr.png: the model's spectra, written by `make spectra` (model/spectra.py).
- doc/sha_core_layout.png, doc/ota_layout.png and doc/cmfb_layout.png: the drawn core, OTA and CMFB, written by
  `make layout`.
- doc/spectrum_tt.png and doc/wake_tt.png: the SFDR spectrum and the wake-up at tt, drawn by tools/plots.py from
  the sign-off run of the results above (extracted core, OTA and CMFB).
- doc/loop_tt.png and doc/noise_tt.png: the loop gain of the hold feedback loop and the output noise density of the
  hold (a .noise estimate, without the sampled kT/C) at tt, 27 C, drawn by tools/plots.py from the same sign-off run
  (extracted core, OTA and CMFB).
