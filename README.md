# pontune

pontune is a self-tuned, fully differential second-order Butterworth low-pass filter for SKY130,
with its corner at 200 kHz. It sits between the inductor-current sense of a buck converter and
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
          ├─► VCM, VB        [ladder, 2 mA while busy]─► ±Va/2 ─►[master integ, auto-zeroed]─► Vo ─►[StrongARM]◄─ ±Vb/2
          │                                                  ▲ reset, integrate                 │ decision
 CLK,RST_N,RECAL,TM,CODE_IN ──►[pontune_cal, SystemVerilog]◄────────────────────────────────────┘
                                 ├─► filter code, master code, phases, sleep
                                 └─► CODE[5:0], BUSY
```

## Results

<!-- results table: written by tools/tables.py from the last whole signoff run -->
No whole sign-off run has been recorded yet.
<!-- end of results table -->

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind. The first runs the
main job, the start-up calibration of the whole circuit at the typical corner, and prints the
code it found and the corner it gives. The second runs the tests.

```
make cal
make test
```

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 (with d_cosim and Icarus support), Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure on the list in signoff/pending.

| target | what it does |
|---|---|
| `make cal` | calibration bench at typical, then the code and corner |
| `make sim` | every bench at typical through `signoff sim` |
| `make signoff` | the whole `signoff run` on signoff/pontune.toml |
| `make tables` | rewrites the table above from the last whole run |
| `make test` | pytest on the measurement code |
| `make logic-bench` | the self-checking testbench of the calibration logic |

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
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | the sign-off benches (ngspice decks and the scripts that run them), block benches in benches/blocks/ |
| model/ | measurement code used by the benches |
| tools/ | generators of the tap string and the selector tree, and the table writer |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest cases |
| doc/ | design review table and design notes |
