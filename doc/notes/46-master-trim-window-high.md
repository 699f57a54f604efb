# Master trimmed the filter high, most of all at fast_hot

**What failed.** The trial margins of the last whole cal run put the search's threshold at 204.0 kHz at tt, 205.0 kHz at fast_hot and 202.1 kHz at slow_cold, against 202.0 kHz from the design equation. master_error.py tracked the same spread from the master's side (tracked corner 202.9, 204.0 and 201.3 kHz). Three parts of the master differed from integrator 2, which it stands for, and each was measured in the trial of master_error.py with one part changed (schematic, runs outside CI, not kept):

| change to the master | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset capacitors 10 pF to an ideal 1 nF | +0.75% | +0.77% | +0.61% |
| integrator 2's load on the op-amp outputs (a quad into VMID, gates buffered) | -0.28% | -1.23% | -0.12% |
| quad at Va against small signal (quad_at_va_pct) | -0.62% | -0.52% | -0.81% |

The offset capacitors sit in series with the op-amp inputs, so the op-amp's input capacitance (about 1.8 pF with wiring) divides the loop gain by 1 + Cg/Caz. The master's virtual ground then lags the ramp by that much more, and the r G load on it costs the master (Cg/Caz) r G/(C wt) more than integrator 2. In the filter, integrator 2's op-amp drives integrator 1's feedback quad, r G into a virtual ground, while the master's op-amp drove only capacitors. The resistive load lowers the second stage's gain and with it the Miller multiplication that sets the op-amp's mid-band wt, most at slow_cold where r G is largest. The master therefore read high against the filter at slow_cold and low at the other corners.

**Fix.** The offset capacitors are 40 pF a side, which leaves a quarter of the divider's share, and the auto-zero switches are 80 um to keep their pole with it near 100 MHz. The master's op-amp drives a replica of integrator 2's load, four lvt devices from its outputs to VMID on VC1 and VC2, with a quad device's W/L (20.3/29.4) at 1/25 of its gate area, so the load follows r G over the corners from g = uCox (W/L) Vov alone.

| master_error.py, schematic | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| share_ladder_own_cm_pct | 0.302 | 0.498 | 0.354 | 0.437 | 0.210 | 0.367 |
| share_ladder_vcm_pct | 0.018 | 0.017 | 0.147 | 0.163 | 0.027 | 0.027 |
| share_ladder_stiff_pct | -0.482 | -0.476 | -0.664 | -0.653 | -0.346 | -0.344 |
| share_selector_settled_pct | 0.003 | 0.004 | -0.656 | -0.675 | 0.124 | 0.128 |
| share_switches_ideal_pct | 0.230 | 0.219 | 0.167 | 0.153 | 0.234 | 0.223 |
| share_opamp_ideal_pct | -4.838 | -4.845 | -7.849 | -8.487 | -3.128 | -2.997 |
| residual_pct | -0.287 | -0.269 | -0.441 | -0.426 | -0.201 | -0.200 |
| quad_at_va_pct | -0.617 | -0.617 | -0.525 | -0.524 | -0.807 | -0.807 |
| master_total_pct | -5.640 | -5.439 | -9.418 | -9.963 | -3.863 | -3.580 |
| filter_error_pct | -5.275 | -5.275 | -9.754 | -9.754 | -2.957 | -2.957 |
| tracked_khz | 202.860 | 202.429 | 201.329 | 202.547 | 203.984 | 203.386 |

The spread of the tracked corner over the three corners fell from 2.7 kHz to 1.0 kHz. The replica's gates on VC1 move the trial's tap by 1.5 mV at tt instead of 0.9 mV (tap_disturbed_mv), which is where the larger ladder share comes from.

One cal run at tt after the fix (schematic, runs outside CI, not kept) found code 37 at 201.6 kHz. Its last two trials had Vo 1.11% under Vb at code 37 and 0.64% over at code 38, which puts the threshold at 203.9 kHz, against 204.0 kHz before. That is 0.3 kHz less of a move than tracked_khz gives. The cal bench was not run at slow_cold or fast_hot; from the tracked corner's moves they would sit near 203.3 and 204.4 kHz. The model bench at tt agrees with the transistors within 0.54% (model_agreement) after its master op-amp block took the replica load and its auto-zero capacitor became 40 pF.

What is left is common to the corners: the master's quad reads G 0.5 to 0.8% low at Va. The drop grows about linearly with the input (tt: -0.12, -0.27, -0.59 and -0.94% at 25, 50, 100 and 150 mV differential), so it scales with Va and cannot be taken out inside the master, which must keep integrator 2's quad. A smaller Va from the ladder, with Vb scaled with it, would shrink it in proportion.

Most of the drop belongs to each device instance rather than to the channel. Splitting each quad device into n series pieces of the same total length gives -0.59%, -0.36% and -0.23% at 100 mV for n = 2, 4 and 8 (master_error.py's conductance at tt, schematic), close to -0.11% - 1.0%/n. A drop linear in |Va| cannot come from an odd-symmetric quad except through a kink at Vds = 0, which suggests the device model's exchange of source and drain. That was not pursued further, and the master keeps the quad cell.

Later the ladder ratio took the chord drop off and Va was halved, which brought the threshold into 201 to 203 kHz at every corner (design note on the trim threshold's three attempts).
