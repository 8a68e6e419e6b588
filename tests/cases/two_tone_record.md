# Two-tone intercept of the transistors

Synthetic record for the tests of doc/datasheet.py, in the layout that sweeps/record.py writes with --logs, from the runs on commit 2222222. The lines below are made up.

```
two_tone tt: final_code=14, side_current_ma=2.5113, im3_slope=3.008, iip3_dbm=2.915
Not a sign-off. Schematic of lna_bias, lna_trim_dac, lna_cascode_bias, lna_comparator, lna_level_up and 2 more; runs in build/signoff/lna_sweeps.sim.two_tone/spec
```

## tt

The log of the bench's command at tt, as the run wrote it.

```
final_code = 14
side_current_ma = 2.5113
two_tone: tone_dbm -30 gain_f1_db 19.5800 gain_f2_db 19.5790 im3_lower_dbc 65.830 im3_upper_dbc 65.810 iip3_dbm 2.915
two_tone: tone_dbm -25 gain_f1_db 19.5790 gain_f2_db 19.5780 im3_lower_dbc 55.820 im3_upper_dbc 55.800 iip3_dbm 2.910
im3_slope = 3.008
iip3_dbm = 2.915
```
