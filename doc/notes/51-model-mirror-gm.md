# Model: I_S mirror sigma from an assumed overdrive

The yield drew I_S from its two mirrors as sqrt(2) sigma(VT) 2/Vov, with Vov taken as 0.38 V for
the NMOS pair and 0.1 V for the PMOS pair, and the sizes written into the model. The block run's
operating point gives gm/ID = 4.8/V for the NMOS output and 14.0/V for the PMOS output at tt
(20/V assumed), so the model drew I_S at 1.23% where its mirrors give 0.92%. The sizes would also
have gone stale as the bias cell changed.

Fix: the block deck prints gm/ID of xmn1 and xmps, the fit keeps them, and the model reads the
four devices' sizes from cells/bias.spice. The mismatch constants are the continuous models'
matching constants, which the transistor samples draw (sw_mm_cmim is 4.7e-3, not the 0.028 of
the kit's older per-device MIM model file, which ngspice does not load here).

Later the bias got a trim loop that holds a replica, xmpr, at the current of xmn3, a copy of
IREF (design note on the string current and the supply). The model's pairs are now xmn0 to xmn3
and xmpr to xmps, and the block deck prints gm/ID of xmn3 and xmpr.
