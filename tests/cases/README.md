# Test inputs for benches/post.py

Small waveform files in the form that ngspice 45 `wrdata` writes with `set wr_singlescale` and
`set wr_vecnames` after `linearize` (a header of names, then rows of numbers, 0.1 ns apart).

| file | content | post must |
|---|---|---|
| wrdata_names.txt | vectors saved by name (`let vout = v(out)`), 2 ns of a step | read it |
| wrdata_vnames.txt | the same nodes written as v(out) v(sn) v(held1) ... | read it |
| missing_vsn.txt | the vsn column left out | fail: missing column |
| garbled.txt | a letter O for a zero in one number | fail: not a number |
| short_row.txt | one row cut to five fields | fail: field count |
| nan.txt | a nan where vout belongs | fail: NaN |
| header_only.txt | the header and no rows | fail |
| time_back.txt | two rows swapped, so time steps back | fail |
| no_time.txt | written without wr_singlescale's time column first | fail |

The first two came from a throw-away ngspice deck of ideal sources; the others are edits of the
first. The full-length waveforms of the tests are built in tests/test_post.py from an ideal
channel.
