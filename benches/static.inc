* Static logic levels: trim code, cal and cmp_en from 1 k sources

.param code=32 calon=0 cmpon=0
vd0 sd0 0 {vdd*(code-2*floor(code/2))}
vd1 sd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 sd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 sd3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 sd4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 sd5 0 {vdd*floor(code/32)}
vcal scal 0 {vdd*calon}
vcen scen 0 {vdd*cmpon}
rd0 sd0 d0 1k
rd1 sd1 d1 1k
rd2 sd2 d2 1k
rd3 sd3 d3 1k
rd4 sd4 d4 1k
rd5 sd5 d5 1k
rcal scal cal 1k
rcen scen cmp_en 1k
