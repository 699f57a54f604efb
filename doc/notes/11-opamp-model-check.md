# Long pull-up fails the model check at ss

**What failed.** A pfet_01v8 of W = 0.42 um, L = 20 um fails the BSIM parameter check at ss (Pclm not positive).

**Fix.** The pull-up is four L = 8 um devices in series.
