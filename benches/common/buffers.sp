* digital inputs through kit buffers: real edges and source impedance
xbd0 DI0 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
xbd1 DI1 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
xbd2 DI2 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
xbd3 DI3 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
xbd4 DI4 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2
xbd5 DI5 0 0 VDD VDD D5 sky130_fd_sc_hd__buf_2
xbd6 DI6 0 0 VDD VDD D6 sky130_fd_sc_hd__buf_2
xbd7 DI7 0 0 VDD VDD D7 sky130_fd_sc_hd__buf_2
xbd8 DI8 0 0 VDD VDD D8 sky130_fd_sc_hd__buf_2
xbd9 DI9 0 0 VDD VDD D9 sky130_fd_sc_hd__buf_2
xbdr DIR 0 0 VDD VDD RANGE_HI sky130_fd_sc_hd__buf_2
