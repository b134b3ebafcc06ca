# Figure names losing their first letter

## What we saw

The train test with another electrode (ch = 100 nF, rf = 50 MOhm) gave -13.47 mV against the expected -6.83 mV, and the closed-form tests with rf = 1e30 still showed the leakage of a 100 MOhm R_F (+0.05 pC). The model had read the line `rf = 50e6` as a figure named f, which it does not use, so R_F stayed at its default without any message.

## Cause

The line trimmer treated "\r" as white space. Icarus 13 reads the escape "\r" in a string literal as a plain r (code 114), so every leading and trailing r was trimmed.

## Fix

The white-space test compares character codes (32, 9, 10 and 13) instead of escapes. The train test on another electrode and the closed-form tests with rf = 1e30 cover the case.
