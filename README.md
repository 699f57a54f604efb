# pontune

pontune is a self-tuned, fully differential second-order Butterworth low-pass filter for SKY130,
with its −3 dB corner at 200 kHz. It sits between the inductor-current sense of a buck converter and
the telemetry ADC. The resistors are Czarnul cross-coupled quads of nfet_01v8_lvt in a
two-integrator Tow-Thomas biquad with MIM capacitors. A master integrator, a replica of
integrator 2, is timed against the 1 MHz clock by a 6-bit successive-approximation search in
SystemVerilog, and the code it finds sets the control voltage VC1 of every quad in the filter.

```
 INP,INN ──►[quad Gin]──►┌────────────┐          ┌────────────┐
            [quad GQ ]◄──┤ integ1     ├─►[quad G]─►│ integ2     ├──┬──► OUTP,OUTN
        ┌──►[quad G  ]──►│ opamp+CMFB │          │ opamp+CMFB │  │
        │                └────────────┘          └────────────┘  │
        └─────────────── crossed wires ◄─────────────────────────┘
                 VC1,VC2 ▲ (filter code)
 IREF ─►[bias]─► I_S ─►[tap string]─►[selector F]      [selector M]─► master VC1,VC2
          │                  └──────────────────────────────┘
          ├─► VCM, VB        [ladder, on while busy]─► ±Va/2 ─►[master integ, auto-zeroed]─► Vo ─►[StrongARM]◄─ ±Vb/2
          │                                                  ▲ reset, integrate                 │ decision
 CLK,RST_N,RECAL,TM,CODE_IN ──►[pontune_cal, SystemVerilog]◄────────────────────────────────────┘
                                 ├─► filter code, master code, phases, sleep
                                 └─► CODE[5:0], BUSY
```

## Results

<!-- results table: written by tools/tables.py from the last whole signoff run -->
From the whole `signoff run signoff/pontune.toml` that ended 2026-12-26 20:54 UTC on commit e878771, verdict SIGNOFF OPEN. Every analog figure comes from the schematic netlists but for integrator 1, which is simulated from its extracted layout. model_agreement sets the Python model's trimmed corner against those transistors'; the logic rows come from the RTL in Icarus, and the flow rows from pontune_cal routed by the stock OpenROAD flow. A row marked pending is open, with its reason and best figure in signoff/pending.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| trim_typical | at least 194, at most 206 | 198.07 | kHz | tt | 198.07 | 198.07 | met on the schematic |
| trim | at least 194, at most 206 | 198.07 | kHz | tt | 198.07 | 201.77 | met on the schematic |
| trim_mismatch | at least 194, at most 206 | 197.59 | kHz | tt sample 5 | 197.59 | 201.64 | met on the schematic |
| cal_cycles | at most 32 | 30 | cycles | tt | 30 | 30 | met on the schematic |
| untrimmed | no limit | 183.43 | kHz | tt | 157.38 | 205.68 | measured on the schematic (stretch) |
| drift_hot | no limit | -14.435 | % | tt | -27.354 | 0 | measured on the schematic (stretch) |
| range_low | at most 190 | 110.53 | kHz | slow_cold | 84.616 | 110.53 | met on the schematic |
| range_high | at least 210 | 282.51 | kHz | fast_hot | 282.51 | 368.14 | met on the schematic |
| thd | at most -54 | -68.1 | dB | tt | -74.27 | -68.1 | met on the schematic |
| thd_stretch | at most -62 | -68.1 | dB | tt | -68.1 | -68.1 | met on the schematic (stretch) |
| noise | at most 150 | 123.38 | uVrms | fast_hot temp=125 | 106.89 | 123.38 | met on the schematic |
| noise_stretch | at most 100 | 123.38 | uVrms | fast_hot temp=125 | 106.89 | 123.38 | missed on the schematic (stretch) |
| pm_differential | at least 55 | 69.58 | deg | fast_hot | 69.58 | 92.78 | met on the schematic |
| pm_common | at least 50 | 61.47 | deg | fast_hot | 61.47 | 69.5 | met on the schematic |
| startup | at most 10 | 6.162 | us | slow_cold | 0 | 6.162 | met on the schematic |
| idd | at most 700 | 611.81 | uA | tt | 611.81 | 611.81 | met on the schematic |
| model_agreement | at most 2 | 0.355 | % | slow_cold | 0.304 | 0.355 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_setup_slack | at least 0 | 2.3322 | ns | tt | 2.3322 | 2.3322 | met |
| flow_hold_slack | at least 0 | 0.1644 | ns | tt | 0.1644 | 0.1644 | met |
| trim_third | at least 194, at most 206 |  | kHz |  |  |  | not measured (pending) |
| trim_low | at least 97, at most 103 |  | kHz |  |  |  | not measured (pending) |
| trim_low_third | at least 97, at most 103 |  | kHz |  |  |  | not measured (pending) |
| trim_third_mismatch | at least 194, at most 206 |  | kHz |  |  |  | not measured (pending) |
| trim_low_mismatch | at least 97, at most 103 |  | kHz |  |  |  | not measured (pending) |
| trim_low_third_mismatch | at least 97, at most 103 |  | kHz |  |  |  | not measured (pending) |
| atten_third | at least 40 |  | dB |  |  |  | not measured (pending) |
| thd_third | at most -54 |  | dB |  |  |  | not measured (pending) |
| noise_third | at most 150 |  | uVrms |  |  |  | not measured (pending) |
| mode_settle | at most 20 |  | us |  |  |  | not measured (pending) |
| idd_modes | at most 700 |  | uA |  |  |  | not measured (pending) |
| pm_differential_slow_hot | at least 55 | 61.58 | deg | slow_cold temp=125 vdd=1.98 | 61.58 | 62.11 | met on the schematic |
| pm_common_slow_hot | at least 50 | 69.46 | deg | slow_cold temp=125 vdd=1.62 | 69.46 | 69.66 | met on the schematic |
| string_headroom_hot | at least 0 | 14.537 | mV | slow_cold temp=125 | 14.537 | 14.537 | met on the schematic |
| thd_drive | at least 396, at most 404 | 400.71 | mVpp | slow_cold | 400.12 | 400.71 | met on the schematic |
| recal_repeat | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| thd_input_cm | at most -54 | -63.67 | dB | slow_cold input_cm_offset=0.05 | -65.06 | -63.67 | met on the schematic |
| thd_mismatch | at most -54 | -58.26 | dB | slow_cold sample 2 | -66.44 | -58.26 | met on the schematic |
| thd_input_cm_mismatch | at most -54 | -56.36 | dB | slow_cold input_cm_offset=-0.05 sample 2 | -69.13 | -56.36 | met on the schematic |
| trim_threshold | at least 201, at most 203 | 201.78 | kHz | tt | 201.78 | 201.96 | met on the schematic |
| idd_busy | no limit | 4332.2 | uA | tt | 3252.6 | 5651.5 | measured on the schematic (stretch) |
| code_settle_full_scale | no limit | 9.512 | us | tt | 8.512 | 10.932 | measured on the schematic (stretch) |
| code_settle_one_code | no limit | 2.292 | us | tt | 2.072 | 2.592 | measured on the schematic (stretch) |
| code_delay | no limit | 2.4 | ns | tt | 2.4 | 2.4 | measured on the schematic (stretch) |
| model_code | at least 0, at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| supply_shift | at least -0.5, at most 0.5 | -0.2125 | % | fast_hot | -0.2125 | 0.1007 | met on the schematic |
| master_start | at most 3 | 1.7008 | us | fast_hot | 1.4025 | 1.7008 | met on the schematic |

From the whole `signoff run signoff/integrator1.toml` that ended 2026-12-26 20:31 UTC on commit e878771, verdict SIGNOFF PASS. Integrator 1 is simulated from its extracted layout, with sources and passive loads standing for its neighbours. A row marked pending is open, with its reason and best figure in signoff/pending.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| pm_differential | at least 55 | 81.34 | deg | fast_hot | 81.34 | 92.44 | met |
<!-- end of results table -->

## Calibration

Calibration runs after the release of RST_N and on each rising edge of RECAL seen while idle.
The logic wakes the master, the comparator and the reference ladder, then finds the 6-bit
code from the MSB down. While BUSY is high the supply current rises from 612 to 4,332 uA at tt
(row idd_busy of the run in the table above), and the ladder takes almost all of the 3.7 mA. In each trial the master integrates Va through its quad for exactly one
clock period, and the StrongARM compares the result with Vb on the falling edge of the hold
cycle. The bit is cleared when Vo > Vb, since G/C is then too high.

The ladder's ratio comes from the design equation Vb/Va = 2 pi 200 kHz x 1 us x sqrt(1.02) x
(1 - 0.0033) = 1.2650. The square root is half a code step: the search keeps a code only while
Vo stays below Vb, so it lands between one step under the threshold and the threshold itself,
and the half step centres that span on 200 kHz. The last factor takes off the master's error
against the filter. Part of it is the master quad's chord conductance at Va, below the
small-signal conductance that sets the filter's corner. That drop grows with Va, so Va is kept
near 60 mV, where it is about 0.1% (benches/blocks/master_error.py). The unit counts give 1.2652. The
cal bench prints the threshold that the search found, the filter corner at which its decision
flips, from the trial margins and the corners of the trial codes (row trim_threshold, 201 to
203 kHz, against 202.0 kHz by design).

For the master to stand for the filter, three things are held equal between them. The ladder's
common mode is regulated onto VCM, so the master's quad sits where the filter's quads sit. The
master parks and resets on the ladder's midpoint, so its charge never reaches VCM. And the
filter's integrating capacitors have lead resistors that cancel the op-amps' phase lag, which
the master cannot see because it compares Vo after the integration has settled.
Two more things keep the master's op-amp where integrator 2's is. It drives a scaled replica of
integrator 2's load, the feedback quad of integrator 1, and its offset capacitors are 40 pF, so
that its own input capacitance takes little of its loop gain.
benches/blocks/master_error.py splits what is left into its causes at any corner.

In reset the master's op-amp is closed on itself through its inputs, and that loop also holds
with both outputs at VDD and the input pair cut off. A detector on the op-amp inputs then pulls
its bias low for a moment, its sleep clamps take the outputs down, and it wakes as from sleep.
The master_start bench starts the master from that state.

Each op-amp loop's phase margin is taken on the whole core (benches/stab.py): Tian's loop gain at
the break between the op-amp's outputs and their loads, from the port admittances of an sp
analysis, with the other breaks closed. The filter's loops are taken in normal operation (BUSY
low) and during a calibration, the master's in both its phases; the stab bench runs code 36, and
stab_codes codes 0, 32, 36 and 63. The PTAT bias raises the op-amps' crossover when hot, so the
differential margins are least at 125 C, and least of all in integrator 2's loop at code 0.
`make crossings` runs stab_codes at all 20 crossings of process, passives, supply and temperature
(doc/records/stab_crossings.rst). On commit 0d85f8c the least differential margin was 61.58 deg
(integrator 2, ss, R and C high, 1.98 V, 125 C, code 0) and the least common-mode margin 60.74 deg
(the master's reset loop, ff, R and C low, 1.62 V, -40 C), both on the schematic with integrator 1
extracted.

The comparator draws current only while its strobe is high. For the first 130 ns it stores the
offset of its preamplifier on 2 pF plates that sit on the Vb taps, then the plates move to the
master output and the latch fires 45 ns later. The decision is valid 155 to 245 ns after the
strobe rises, and the input-referred offset has a sigma of 0.18 mV over 30 samples at tt
(benches/blocks/strongarm_offset.sp, schematic), about 0.29% of Vb since Va is kept near 60 mV.

| phase | cycles |
|---|---|
| RST_N or RECAL synchroniser | 2 |
| wake of master, comparator, ladder | 3 |
| six trials of four cycles (reset, reset, integrate, hold) | 24 |
| load filter code, sleep | 1 |
| total (limit 32) | 30 |

Trials take four cycles because selector M needs about 2.5 µs to settle a full-scale step into
the master's 10 pF of quad gate. With TM = 1 the filter code follows CODE_IN, and CODE always
reads back the code in use.

ngspice's d_cosim keeps no logic state into a second analysis. The cal and range benches
therefore run the whole circuit with the logic in a transient, read the code back from the CODE
pins, and then sweep the filter in a second deck with that code on the core's code lines.

## Model and logic flow

The Python model (model/pontune.py, described in doc/model.rst) predicts the trimmed code and
corner at a corner from short block runs at that corner: the quads' conductance and their law
G v (1 + a2 |v| + a3 v^2), the op-amp's gain under the filter's and under the master's load, the string's
taps, the ladder's taps, the capacitors and the lead resistors, the master's control voltage in
each trial of a search and the master's integration window. The model bench runs it in CI
beside a trim search on the transistors (the calibration side of the core with the logic, then
the filter's ac at the code found) and prints model.code_difference, which model_code holds to
0, and model.trim_error_pct, which model_agreement holds to 2%. `make model` records what is too long for CI in doc/model/records.rst: THD against output
amplitude and a 200-instance trim yield at each corner. The logic bench's comparator answers come
from the model's decision table at each corner (benches/logic_tables/, written by
tools/decision_tables.py).

The calibration logic goes through the stock OpenROAD flow on sky130hd by flow/run.sh, at the
slow and fast corners with a 5% derate at 1 MHz; the flow bench prints its violations and worst
slack. The flow's `make lvs` fails as installed and is not run.

The datasheet (doc/datasheet.rst) is written by `make datasheet` from the last whole run and the
model's records.

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind. The first runs the
main job, the start-up calibration of the whole circuit at the typical corner, and prints the
code it found and the corner it gives. The second runs the tests.

```
make cal
make test
```

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Magic and KLayout (for the drawn
core), OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's flow), the
SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (matplotlib for the datasheet's
plots), which `make setup` installs from requirements.txt. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has every failure on the list in signoff/pending.

| target | what it does |
|---|---|
| `make cal` | calibration bench at typical, then the code and corner |
| `make sim` | every bench at typical through `signoff sim` |
| `make signoff` | the whole `signoff run` on signoff/pontune.toml, then on signoff/integrator1.toml |
| `make tables` | rewrites the table above from the last whole run |
| `make datasheet` | rewrites the tables and plots of doc/datasheet.rst from the last whole run and the model's records |
| `make test` | pytest on the measurement code |
| `make layout` | GDS of the drawn core under build/gds and its picture in doc/ |
| `make logic-bench` | the self-checking testbench of the calibration logic |
| `make flow` | the calibration logic through the stock OpenROAD flow, to a routed layout under build/flow |
| `make tables-logic` | the logic bench's comparator tables, from the model's parameters at each corner |
| `make model` | the model bench at each corner, its fitted parameters into model/params, the THD sweeps and the 200-instance trim yield into doc/model, then the logic bench's tables |
| `make crossings` | the stab_codes bench at all 20 crossings of process, passives, supply and temperature, into doc/records/stab_crossings.rst |

## Pins

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, common mode VCM ± 50 mV, 400 mVpp full scale |
| OUTP, OUTN | out | differential output at VCM, load 2 pF per side |
| VCM | out | 0.30 V common-mode reference for the driver, no DC load |
| IREF | in | 10 µA PTAT reference current |
| CLK | in | 1 MHz clock |
| RST_N | in | active-low reset, low for at least 10 µs after VDD is good; calibration starts at its release |
| RECAL | in | one calibration on each rising edge while idle; high and low for at least two clock cycles |
| TM, CODE_IN[5:0] | in | test mode and forced code |
| CODE[5:0], BUSY | out | code in use, calibration under way |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, from the quad up to the top level pontune |
| layout/ | the script that draws integrator 1, and the one that pictures it |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | the sign-off benches (ngspice decks and the scripts that run them), block benches in benches/blocks/ |
| model/ | the Python model of the filter, master and search (pontune.py), its fit to the block runs (fit.py), its parameters at each corner (params/), and the measurement code used by the benches |
| tools/ | generators of the tap string, the ladder, the selector tree and the logic bench's tables, the model's records, the area estimate, the table writer and the datasheet writer |
| flow/ | the stock OpenROAD flow of the calibration logic: its script, configuration and constraints |
| signoff/ | the configurations of the whole circuit (pontune.toml) and of the drawn core (integrator1.toml), the copied limits and the pending list |
| tests/ | pytest cases, and the planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review table and design notes |
