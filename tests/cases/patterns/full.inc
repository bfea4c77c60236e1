* engine data at full load, written by scripts/patterns.py; do not edit
.param full_code='range_high > 0.5 ? 42 : 9'
vdata0 d0 0 {vdd*(floor(full_code/1)-2*floor(full_code/2))}
vdata1 d1 0 {vdd*(floor(full_code/2)-2*floor(full_code/4))}
vdata2 d2 0 {vdd*(floor(full_code/4)-2*floor(full_code/8))}
vdata3 d3 0 {vdd*(floor(full_code/8)-2*floor(full_code/16))}
vdata4 d4 0 {vdd*(floor(full_code/16)-2*floor(full_code/32))}
vdata5 d5 0 {vdd*(floor(full_code/32)-2*floor(full_code/64))}
