// Gate netlist in the flow's form that stands in for nitideye_logic, with one output bit unknown.
module nitideye_logic (clk_div4,
    ref_clk,
    rst_n,
    dout,
    eout,
    sd,
    band,
    fine,
    cdr_en,
    word,
    word_valid,
    locked,
    failure,
    reg_addr,
    reg_write,
    reg_wdata,
    reg_rdata);
 input clk_div4;
 input ref_clk;
 input rst_n;
 input [7:0] dout;
 input [7:0] eout;
 input sd;
 output [4:0] band;
 output [7:0] fine;
 output cdr_en;
 output [15:0] word;
 output word_valid;
 output locked;
 output [3:0] failure;
 input [3:0] reg_addr;
 input reg_write;
 input [15:0] reg_wdata;
 output [15:0] reg_rdata;

 wire zero;
 wire toggle;
 wire toggle_next;

 sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(zero));
 sky130_fd_sc_hd__dfrtp_1 locked_reg (.CLK(ref_clk), .D(rst_n), .RESET_B(rst_n), .Q(locked));
 sky130_fd_sc_hd__dfxtp_1 toggle_reg (.CLK(ref_clk), .D(toggle_next), .Q(toggle));
 sky130_fd_sc_hd__inv_1 toggle_inv (.A(toggle), .Y(toggle_next));
 sky130_fd_sc_hd__buf_1 out_buf_0 (.A(zero), .X(band[0]));
 sky130_fd_sc_hd__buf_1 out_buf_1 (.A(zero), .X(band[1]));
 sky130_fd_sc_hd__buf_1 out_buf_2 (.A(zero), .X(band[2]));
 sky130_fd_sc_hd__buf_1 out_buf_3 (.A(zero), .X(band[3]));
 sky130_fd_sc_hd__buf_1 out_buf_4 (.A(zero), .X(band[4]));
 sky130_fd_sc_hd__buf_1 out_buf_5 (.A(zero), .X(fine[0]));
 sky130_fd_sc_hd__buf_1 out_buf_6 (.A(zero), .X(fine[1]));
 sky130_fd_sc_hd__buf_1 out_buf_7 (.A(zero), .X(fine[2]));
 sky130_fd_sc_hd__buf_1 out_buf_8 (.A(zero), .X(fine[3]));
 sky130_fd_sc_hd__buf_1 out_buf_9 (.A(zero), .X(fine[4]));
 sky130_fd_sc_hd__buf_1 out_buf_10 (.A(zero), .X(fine[5]));
 sky130_fd_sc_hd__buf_1 out_buf_11 (.A(zero), .X(fine[6]));
 sky130_fd_sc_hd__buf_1 out_buf_12 (.A(zero), .X(fine[7]));
 sky130_fd_sc_hd__buf_1 out_buf_13 (.A(zero), .X(cdr_en));
 sky130_fd_sc_hd__buf_1 out_buf_14 (.A(zero), .X(word[0]));
 sky130_fd_sc_hd__buf_1 out_buf_15 (.A(zero), .X(word[1]));
 sky130_fd_sc_hd__buf_1 out_buf_16 (.A(zero), .X(word[2]));
 sky130_fd_sc_hd__buf_1 out_buf_17 (.A(zero), .X(word[3]));
 sky130_fd_sc_hd__buf_1 out_buf_18 (.A(zero), .X(word[4]));
 sky130_fd_sc_hd__buf_1 out_buf_19 (.A(zero), .X(word[5]));
 sky130_fd_sc_hd__buf_1 out_buf_20 (.A(zero), .X(word[6]));
 sky130_fd_sc_hd__buf_1 out_buf_21 (.A(zero), .X(word[7]));
 sky130_fd_sc_hd__buf_1 out_buf_22 (.A(zero), .X(word[8]));
 sky130_fd_sc_hd__buf_1 out_buf_23 (.A(zero), .X(word[9]));
 sky130_fd_sc_hd__buf_1 out_buf_24 (.A(zero), .X(word[10]));
 sky130_fd_sc_hd__buf_1 out_buf_25 (.A(zero), .X(word[11]));
 sky130_fd_sc_hd__buf_1 out_buf_26 (.A(zero), .X(word[12]));
 sky130_fd_sc_hd__buf_1 out_buf_27 (.A(zero), .X(word[13]));
 sky130_fd_sc_hd__buf_1 out_buf_28 (.A(zero), .X(word[14]));
 sky130_fd_sc_hd__buf_1 out_buf_29 (.A(zero), .X(word[15]));
 sky130_fd_sc_hd__buf_1 out_buf_30 (.A(zero), .X(word_valid));
 sky130_fd_sc_hd__buf_1 out_buf_31 (.A(toggle), .X(failure[0]));
 sky130_fd_sc_hd__buf_1 out_buf_32 (.A(zero), .X(failure[1]));
 sky130_fd_sc_hd__buf_1 out_buf_33 (.A(zero), .X(failure[2]));
 sky130_fd_sc_hd__buf_1 out_buf_33a (.A(zero), .X(failure[3]));
 sky130_fd_sc_hd__buf_1 out_buf_34 (.A(zero), .X(reg_rdata[0]));
 sky130_fd_sc_hd__buf_1 out_buf_35 (.A(zero), .X(reg_rdata[1]));
 sky130_fd_sc_hd__buf_1 out_buf_36 (.A(zero), .X(reg_rdata[2]));
 sky130_fd_sc_hd__buf_1 out_buf_37 (.A(zero), .X(reg_rdata[3]));
 sky130_fd_sc_hd__buf_1 out_buf_38 (.A(zero), .X(reg_rdata[4]));
 sky130_fd_sc_hd__buf_1 out_buf_39 (.A(zero), .X(reg_rdata[5]));
 sky130_fd_sc_hd__buf_1 out_buf_40 (.A(zero), .X(reg_rdata[6]));
 sky130_fd_sc_hd__buf_1 out_buf_41 (.A(zero), .X(reg_rdata[7]));
 sky130_fd_sc_hd__buf_1 out_buf_42 (.A(zero), .X(reg_rdata[8]));
 sky130_fd_sc_hd__buf_1 out_buf_43 (.A(zero), .X(reg_rdata[9]));
 sky130_fd_sc_hd__buf_1 out_buf_44 (.A(zero), .X(reg_rdata[10]));
 sky130_fd_sc_hd__buf_1 out_buf_45 (.A(zero), .X(reg_rdata[11]));
 sky130_fd_sc_hd__buf_1 out_buf_46 (.A(zero), .X(reg_rdata[12]));
 sky130_fd_sc_hd__buf_1 out_buf_47 (.A(zero), .X(reg_rdata[13]));
 sky130_fd_sc_hd__buf_1 out_buf_48 (.A(zero), .X(reg_rdata[14]));
 sky130_fd_sc_hd__buf_1 out_buf_49 (.A(zero), .X(reg_rdata[15]));
endmodule
