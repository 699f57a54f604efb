# THD on mismatch samples: the op-amps' offset against the even-order cancellation

**What failed.** The thd bench with 5 fixed-seed mismatch samples (rows thd_mismatch and
thd_input_cm_mismatch, integrator 1 extracted) gave -57.22 to -46.97 dB at slow_cold, with 3 of
the 5 samples over -54 dB, -58.68 to -48.99 dB at tt and -58.65 to -51.18 dB at fast_hot. With
the input common mode at VCM - 50 mV or + 50 mV at slow_cold, 7 of 10 runs missed, down to
-46.58 dB. Every miss was the second harmonic. Sample 3 carries 1.38 mV across integrator 1's
virtual ground and 24 mV of DC across the filter output (operating point, tt).

**Cause.** A scratch copy of the thd deck at tt with integrator 1's schematic (-59.8 dB, second
harmonic under -150 dB) took a 1.4 mV source in series with the op-amp's VGP input to -48.1 dB,
the second harmonic at -48.5 dB. Two mechanisms of about equal size add:

| scratch run, tt, 400 mVpp | HD2 |
|---|---|
| 1.4 mV offset at integrator 1 | -48.5 dB |
| no offset, 23 mV of DC across the output made by a DC current into the virtual ground | -56.0 dB |
| 1.4 mV offset, the output's DC cancelled by a DC current into the virtual ground | -54.2 dB |
| the same with an ideal hold on the virtual grounds' common mode | -77.3 dB |
| 1.4 mV offset with that hold, output DC left | -54.4 dB |

The first is the virtual grounds' common mode. Each quad's x-squared terms cancel between its
outputs but add in their common mode, so the input and feedback quads push a common-mode current
at twice the signal frequency into the virtual grounds, which only the quads' own conductance
holds. The ripple was 4 mV at 40 kHz. The current that an offset d drives through a quad,
K (VC1 + VC2 - 2 VT - 2 Vcm) d, follows the common mode, so the ripple turns d into a second
harmonic. The second is the output's DC, 3.414 r times d (about 19 d at tt), which puts the
feedback quad's odd residue off centre while the input quad has none. With two long halves a
device, the kit's model takes the mobility from the source end and gives each device a kink at
zero Vds: the quad's law G v (1 + a2 |v| + a3 v^2) had a2 = -0.051/V, and a2 alone makes 0.85 a2
of second harmonic per volt of DC.

**Fix.** Two changes, both inside integrator 1's and the quads' cells:

1. Integrator 1's CMFB senses the virtual grounds instead of its outputs, so it holds their common
   mode on VCM and moves the outputs' common mode to absorb the quads' current. The ripple on the
   virtual grounds fell to 0.16 mV, and on integrator 1's outputs it became 10.5 mV.
2. Every quad device is a chain of eight L = 3.675 um segments instead of two halves of 14.7 um,
   drawn in integrator 1 as one diffusion strip under four gates per half with contacts at its
   ends. The quad's law at tt went to a2 = -0.0086/V and a3 = -0.116/V^2, the channel's own cubic,
   and its second harmonic per volt of DC fell by about a third.

The CMFB now sets the quads' common mode, and the filter's corner follows that by about 0.07% a
millivolt at slow_cold while the master's quad stays on the ladder's midpoint, so the CMFB's balance matters
more than before. The first extracted layout held the virtual grounds 16.7 mV above VCM at
slow_cold where the schematic held them 7.3 mV below. A schematic copy with the layout's fingers given as nf showed the cause: the kit's models
are binned by finger width, and the CMC sinks had 8 um fingers where the CMFB diode that they
mirror has 5 um. Drawn as eight 5 um fingers, the sinks leave the extracted virtual grounds 5.0,
9.5 and -0.1 mV from VCM at tt, slow_cold and fast_hot, and the trim threshold at 201.78, 201.96
and 201.91 kHz (201.95, 201.48 and 202.60 kHz before the change).

A larger input pair for integrator 2's op-amp (W 1000 L 2.4) cut the remaining second harmonic,
which now comes mostly from integrator 2's offset and the 10.5 mV of common-mode ripple that its
quad carries in, by about 2 dB, but took integrator 2's differential phase margin at fast_hot to
48.9 degrees; W 500 L 2.4 left 59.8 degrees (63.1 before) for less gain. Neither was kept.

**After** (whole run of the commit that made the thd bench faster, note 60; integrator 1
extracted, 5 samples a corner):

| corner | nominal | samples at VCM | samples at VCM - 50 mV and + 50 mV |
|---|---|---|---|
| tt | -68.10 dB | -66.16 to -60.19 dB | |
| slow_cold | -74.27 dB | -65.82 to -58.26 dB | -69.13 to -56.36 dB (nominal -65.04 and -63.67) |
| fast_hot | -68.16 dB | -66.43 to -62.36 dB | |

The worst run, -56.36 dB at VCM - 50 mV (sample 2), is second harmonic (-57.08 dB, third
-64.68 dB). The rows take the input's common-mode ends at slow_cold only; signoff sim runs of the
earlier thd bench at the same ends at tt and fast_hot gave -56.76 and -56.88 dB at worst, third harmonic at
VCM + 50 mV. The scratch runs above were not kept.
