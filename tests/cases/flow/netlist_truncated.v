module lobrf_seq (clk,
    sleep,
    hdr,
    dis,
    iso,
    pch,
    ready);
 input clk;
 input sleep;
 output hdr;
 output dis;
 output iso;
 output pch;
 output ready;

 wire \sleep_delay/tap[0] ;
 wire \sleep_delay/tap[1] ;
 wire \sleep_delay/tap[2] ;
 wire \sleep_delay/tap[3] ;
 wire \sleep_delay/tap[4] ;
 wire \sleep_delay/tap[5] ;
 wire \sleep_delay/tap[6] ;
 wire \sleep_delay/tap[7] ;
 wire \sleep_delay/tap[8] ;
 wire \sleep_delay/tap[9] ;
 wire \sleep_delay/tap[10] ;
 wire \sleep_delay/tap[11] ;
 wire \sleep_delay/tap[12] ;
 wire \sleep_delay/tap[13] ;
 wire \dis_delay/tap[0] ;
 wire \dis_delay/tap[1] ;
 wire \dis_delay/tap[2] ;
 wire \dis_delay/tap[3] ;
 wire \dis_delay/tap[4] ;
 wire \dis_delay/tap[5] ;
 wire \dis_delay/tap[6] ;
 wire \dis_delay/tap[7] ;
 wire sleep_late;
 wire dis_late;

 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage0  (.A(sleep),
    .X(\sleep_delay/tap[0] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage1  (.A(\sleep_delay/tap[0] ),
    .X(\sleep_delay/tap[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage2  (.A(\sleep_delay/tap[1] ),
    .X(\sleep_delay/tap[2] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage3  (.A(\sleep_delay/tap[2] ),
    .X(\sleep_delay/tap[3] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage4  (.A(\sleep_delay/tap[3] ),
    .X(\sleep_delay/tap[4] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage5  (.A(\sleep_delay/tap[4] ),
    .X(\sleep_delay/tap[5] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage6  (.A(\sleep_delay/tap[5] ),
    .X(\sleep_delay/tap[6] ));
 sky130_fd_sc_hd__clkdlybuf4s50_2 \sleep_delay/stage7  (.A(\sleep_delay/tap[6] ),
    .X(\sleep_delay/tap[7] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage8  (.A(\sleep_delay/tap[7] ),
    .X(\sleep_delay/tap[8] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage9  (.A(\sleep_delay/tap[8] ),
    .X(\sleep_delay/tap[9] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage10  (.A(\sleep_delay/tap[9] ),
    .X(\sleep_delay/tap[10] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage11  (.A(\sleep_delay/tap[10] ),
    .X(\sleep_delay/tap[11] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage12  (.A(\sleep_delay/tap[11] ),
    .X(\sleep_delay/tap[12] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \sleep_delay/stage13  (.A(\sleep_delay/tap[12] ),
    .X(\sleep_delay/tap[13] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \dis_delay/delay0  (.A(sleep_q),
    .X(\dis_delay/tap[0] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \dis_delay/delay1  (.A(\dis_delay/tap[0] ),
    .X(\dis_delay/tap[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \dis_delay/delay2  (.A(\dis_delay/tap[1] ),
    .X(\dis_delay/tap[2] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 