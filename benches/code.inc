* trim code through kit cells on dvdd
.param code=32 half=0
vc0 c0 0 {dvdd*(code-2*floor(code/2))}
vc1 c1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {dvdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {dvdd*floor(code/32)}
vch ch 0 {dvdd*half}
xb0 trim0 c0 dvdd 0 sg13g2_buf_1
xb1 trim1 c1 dvdd 0 sg13g2_buf_1
xb2 trim2 c2 dvdd 0 sg13g2_buf_1
xb3 trim3 c3 dvdd 0 sg13g2_buf_1
xb4 trim4 c4 dvdd 0 sg13g2_buf_1
xb5 trim5 c5 dvdd 0 sg13g2_buf_1
xbh trim_half ch dvdd 0 sg13g2_buf_1
.include benches/fine.inc
