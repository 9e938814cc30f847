* static code and range from the parameters code and rhi
vdi0 DI0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vdi1 DI1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vdi2 DI2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdi3 DI3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vdi4 DI4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vdi5 DI5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vdi6 DI6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vdi7 DI7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vdi8 DI8 0 {vdd*(floor(code/256)-2*floor(code/512))}
vdi9 DI9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
vdir DIR 0 {vdd*rhi}
