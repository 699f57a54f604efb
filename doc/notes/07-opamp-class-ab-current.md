# Class-AB quiescent current off by 50%

**What failed.** The short output devices run at a much higher Vds than their diode replicas, so DIBL set the output current to 100 uA instead of 65 uA.

**Fix.** The replica ratios of the Monticelli bias were trimmed; the output Iq is 64 uA at tt, 42 to 86 uA over the corners.
