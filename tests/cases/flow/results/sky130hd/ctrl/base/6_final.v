module ctrl (BIAS_OK,
    CK_RUN,
    CLK,
    HOLD,
    PD,
    PG,
    READY,
    RUN);
 input BIAS_OK;
 output CK_RUN;
 input CLK;
 output HOLD;
 input PD;
 input PG;
 output READY;
 output RUN;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _07_;
 wire clock;
 wire pump_q;
 wire reset_async_n;
 wire run_q;
 wire wake_clock;
 wire [1:0] _04_;
 wire [3:0] _05_;
 wire [3:0] _06_;
 wire [1:0] pg_sync;
 wire [1:0] reset_sync;
 wire [3:0] wake_count;

 sky130_fd_sc_hd__clkinv_1 _08_ (.A(run_q),
    .Y(_01_));
 sky130_fd_sc_hd__clkinv_1 _09_ (.A(wake_count[0]),
    .Y(_04_[0]));
 sky130_fd_sc_hd__xor2_1 _10_ (.A(wake_count[1]),
    .B(wake_count[0]),
    .X(_04_[1]));
 sky130_fd_sc_hd__and3_1 _11_ (.A(wake_count[1]),
    .B(wake_count[0]),
    .C(wake_count[2]),
    .X(_02_));
 sky130_fd_sc_hd__and2_0 _12_ (.A(wake_count[3]),
    .B(_02_),
    .X(_05_[3]));
 sky130_fd_sc_hd__xor2_1 _13_ (.A(wake_count[3]),
    .B(_02_),
    .X(_06_[3]));
 sky130_fd_sc_hd__a21oi_1 _14_ (.A1(wake_count[1]),
    .A2(wake_count[0]),
    .B1(wake_count[2]),
    .Y(_03_));
 sky130_fd_sc_hd__nor2_1 _15_ (.A(_02_),
    .B(_03_),
    .Y(_06_[2]));
 sky130_fd_sc_hd__nor2b_1 _16_ (.A(_03_),
    .B_N(wake_count[3]),
    .Y(_00_));
 sky130_fd_sc_hd__nor2b_1 _17_ (.A(PD),
    .B_N(BIAS_OK),
    .Y(reset_async_n));
 sky130_fd_sc_hd__nor2b_1 _18_ (.A(PD),
    .B_N(CLK),
    .Y(clock));
 sky130_fd_sc_hd__dfrtp_1 _19_ (.D(PG),
    .Q(pg_sync[0]),
    .RESET_B(reset_sync[1]),
    .CLK(clock));
 sky130_fd_sc_hd__dfrtp_1 _20_ (.D(pg_sync[0]),
    .Q(pg_sync[1]),
    .RESET_B(reset_sync[1]),
    .CLK(clock));
 sky130_fd_sc_hd__dfrtp_1 _21_ (.D(_04_[0]),
    .Q(wake_count[0]),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _22_ (.D(_04_[1]),
    .Q(wake_count[1]),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _23_ (.D(_06_[2]),
    .Q(wake_count[2]),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _24_ (.D(_06_[3]),
    .Q(wake_count[3]),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _25_ (.D(_00_),
    .Q(pump_q),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _26_ (.D(_05_[3]),
    .Q(run_q),
    .RESET_B(reset_sync[1]),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _27_ (.D(_07_),
    .Q(reset_sync[0]),
    .RESET_B(reset_async_n),
    .CLK(wake_clock));
 sky130_fd_sc_hd__dfrtp_1 _28_ (.D(reset_sync[0]),
    .Q(reset_sync[1]),
    .RESET_B(reset_async_n),
    .CLK(wake_clock));
 sky130_fd_sc_hd__conb_1 _29_ (.HI(_07_));
 sky130_fd_sc_hd__nand2_2 hold_driver (.A(run_q),
    .B(BIAS_OK),
    .Y(HOLD));
 sky130_fd_sc_hd__and3_1 ready_driver (.A(pg_sync[1]),
    .B(run_q),
    .C(BIAS_OK),
    .X(READY));
 sky130_fd_sc_hd__and2_2 run_driver (.A(run_q),
    .B(BIAS_OK),
    .X(RUN));
 sky130_fd_sc_hd__dlclkp_1 run_gate (.GATE(pump_q),
    .GCLK(CK_RUN),
    .CLK(clock));
 sky130_fd_sc_hd__dlclkp_1 wake_gate (.GATE(_01_),
    .GCLK(wake_clock),
    .CLK(clock));
endmodule
