ngspice `wrdata` outputs (wr_vecnames, wr_singlescale) written here for the tests of tools/lut's
reader: `wrdata_dc.txt` is a four-point DC sweep with known values; `wrdata_short_row.txt` (a row
missing a field) and `wrdata_nan.txt` (a field that is not a number) must be refused.
