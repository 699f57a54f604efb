# Master input switch dropped Va by several percent

**What failed.** The 4 um input switches of the master (about 0.5 kOhm) carried the quad's r*G current, so the effective Va fell by several percent and the filter trimmed 6.8% high (cal bench, tt: code 39, 213.6 kHz).

**Fix.** The input switches are 60 um (about 10 Ohm).
