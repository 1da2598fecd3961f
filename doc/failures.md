# Design failures

## Bias mirror ratio set by finger width

- What failed: the first sizing that we simulated for the `lna_bias` mirror set each output unit by its width against a single-finger diode. In a mirror test at tt with L = 1.2u, a 20u diode of one finger drove 1.27 times its current into the same 20u drawn as two fingers of 10u, and 1.32 times into five fingers of 4u.
- Cause: the kit's lv PMOS model gives a strong dependence on finger width in moderate inversion, so legs of another finger width do not mirror by their width ratio.
- Fix: every mirror device is built of one 4u by 1.2u finger and the ratios are finger counts (`nd`, `n1`, `n2`). The 4u diode against five 4u fingers mirrors 5.00.
