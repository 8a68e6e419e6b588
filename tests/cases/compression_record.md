# Compression of the transistors

Synthetic record for the tests of doc/datasheet.py, in the layout that sweeps/record.py writes from the runs on commit 0000000. The lines below are made up.

```
compression ss_cold: small_signal_db=19.5, p1db_dbm=-12.5
compression_point: level_dbm -40 transducer_gain_db 19.5
compression_point: level_dbm -22 transducer_gain_db 19.4
compression_point: level_dbm -10 transducer_gain_db 17.9
compression ff_cold: small_signal_db=19.3, p1db_dbm=-14.1
compression_point: level_dbm -10 transducer_gain_db 16.2
compression_point: level_dbm -40 transducer_gain_db 19.3
compression_point: level_dbm -22 transducer_gain_db 19.1
Not a sign-off. Schematic of sg13g2_buf_1, lna_bias, lna_trim_dac, lna_cascode_bias, lna_comparator and 2 more
```
