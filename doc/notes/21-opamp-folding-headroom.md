# Degenerated folding sinks out of saturation

**What failed.** With 0.12 V source resistors under the folding sinks, the sinks sat at the edge of saturation (0.016 V of margin) and the output common mode fell to 0.277 V (opamp_ac.sp circuit at tt, 27 C). The cascode gate was a diode on a resistor fed by the PTAT current, so the folding nodes rose from 0.28 V at 27 C to 0.38 V at 125 C, while the output NMOS gate that the cascodes feed falls with temperature. There was room for the resistors at neither end.

**Fix.** A wide diode-connected NMOS (xmcb3, 30/1) replaces that resistor, so the folding nodes sit about 0.12 V under the output NMOS gate at every temperature: 0.43 V at tt and 27 C, 0.36 V at ff and 125 C, 0.49 V at ss and -40 C. The sinks are 80/4 for a low Vdsat and keep 0.06 V of saturation margin at 125 C, the cascodes 0.025 V at ff, 1.62 V, 125 C. Widening the sinks alone broke the mirror ratio, so the reference diode and every NMOS mirror of IB were widened by the same factor, each with its source resistor scaled to its current.
