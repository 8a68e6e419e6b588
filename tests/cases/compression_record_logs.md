# Compression of the transistors

Synthetic record for the tests of doc/datasheet.py, in the layout that sweeps/record.py writes with --logs, from the runs on commit 1111111. The lines below are made up.

```
compression ss_cold: final_code=22, side_current_ma=2.4981, small_signal_db=18.4012, p1db_dbm=-2.310
compression ff_cold: final_code=4, side_current_ma=2.5172, small_signal_db=19.88, p1db_dbm=0.412
compression tt: final_code=14, side_current_ma=2.5113, small_signal_db=19.5801, p1db_dbm=-0.745
Not a sign-off. Schematic of sg13g2_buf_1, lna_bias, lna_trim_dac, lna_cascode_bias, lna_comparator and 2 more; runs in build/signoff/lna_sweeps.sim.compression/spec
```

## ff_cold

The log of the bench's command at ff_cold, as the run wrote it.

```
side_current_ma = 2.5172
final_code = 4
compression_point: level_dbm -30 transducer_gain_db 19.8800 port_gain_db 19.8700
compression_point: level_dbm -10 transducer_gain_db 19.7100
compression_point: level_dbm 0 transducer_gain_db 19.1500
compression_point: level_dbm 2 transducer_gain_db 18.6200
small_signal_db = 19.8800
p1db_dbm = 0.412
```

## ss_cold

The log of the bench's command at ss_cold, as the run wrote it.

```
side_current_ma = 2.4981
final_code = 22
compression_point: level_dbm -30 transducer_gain_db 18.4012
compression_point: level_dbm -10 transducer_gain_db 18.2300
compression_point: level_dbm 0 transducer_gain_db 16.9000
small_signal_db = 18.4012
p1db_dbm = -2.310
```

## tt

The log of the bench's command at tt, as the run wrote it.

```
side_current_ma = 2.5113
final_code = 14
compression_point: level_dbm -30 transducer_gain_db 19.5801
compression_point: level_dbm -10 transducer_gain_db 19.4400
compression_point: level_dbm 0 transducer_gain_db 18.3000
small_signal_db = 19.5801
p1db_dbm = -0.745
```
