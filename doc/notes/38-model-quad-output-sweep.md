# Model: quad load ratio from a short sweep

The model takes each quad's load ratio r = (g1 + g2) / G from a DC sweep of its outputs with
the inputs held at VCM. Over +-20 mV in three steps the fit moved by 3% between two runs of the
same block deck whose only difference was a second op-amp on other bias lines: the DC
solution at each point carries about 0.1 uA of error, which is a large share of 20 mV times
r G. The master's ramp loss goes as r, so the trial margins moved by 0.2%.

Fix: the output sweep runs over +-100 mV in 10 mV steps, and r is the linear term of a cubic
fit to the sweep's odd part, as the conductance is taken from the input sweep. The ratios now
fall smoothly with the code at every corner (tt: 9.95 at code 0 to 3.61 at code 63).
