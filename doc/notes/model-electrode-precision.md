# Residual of zero with a very large R_F

## What we saw

The closed-form tests set R_F to 1e30 ohm so that the leakage drops out of the residual. Every one of them then gave a residual of exactly 0.

## Cause

The step of C_H was written as i R_F + (v_ch - i R_F) e^(-x). With R_F at 1e30 ohm, i R_F is about 1e26 V, and the sum cancels every digit of v_ch.

## Fix

The step is now v_ch e^(-x) + (i Δ / C_H) (1 - e^(-x)) / x, with (1 - e^(-x)) / x from its series below x = 1e-4. It keeps full precision for any R_F, and the nominal residual is unchanged (-0.00792 nC).
