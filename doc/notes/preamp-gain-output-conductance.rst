Preamplifier gain of 4.7 instead of 8
=====================================

The loads were first sized as RL = 8 / gm, which ignores the pair's own output conductance. At L = 0.5 um the
pair's intrinsic gain is below 8, so no load could reach the target, and at L = 0.35 um the common mode rose to
between 0.6 and 0.87 V. The loads are now sized as RL = 1 / (gm / 8 - gds) at L = 1.5 um, which gives a gain of
8.0 at tt.
