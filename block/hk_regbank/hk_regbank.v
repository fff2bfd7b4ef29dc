module hk_regbank (CK, RST_N, ERROR, CHAIN_OUT, VOTE_OUT);
    input CK;
    input RST_N;
    output ERROR;
    output CHAIN_OUT;
    output VOTE_OUT;

    localparam CHAIN_LAG = 8;
    localparam VOTE_LAG = 0;

    wire pulse_clk;
    wire pulse_clkb;
    wire tmr_clk;
    wire [16:1] chain_d;
    wire [16:1] chain_q;
    wire [2:1] source_delayed;
    wire tmr_a;
    wire tmr_b;
    wire tmr_c;
    reg [15:0] pattern;
    reg [4:0] warm;
    reg error;

    // pattern source
    always @(posedge CK or negedge RST_N)
        if (!RST_N)
            pattern <= 16'hace1;
        else
            pattern <= {pattern[14:0], pattern[15] ^ pattern[14] ^ pattern[12] ^ pattern[3]};

    // pulse generator and chain
    ve_pulsegen_x1 pulse (.CK(CK), .CLK(pulse_clk), .CLKB(pulse_clkb));
    sg13g2_dlygate4sd3_1 source_hold1 (.A(pattern[0]), .X(source_delayed[1]));
    sg13g2_dlygate4sd3_1 source_hold2 (.A(source_delayed[1]), .X(source_delayed[2]));
    sg13g2_dlygate4sd3_1 source_hold3 (.A(source_delayed[2]), .X(chain_d[1]));
    ve_sehpl_x1 stage01 (.D(chain_d[1]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[1]));
    sg13g2_dlygate4sd3_1 stage_hold01 (.A(chain_q[1]), .X(chain_d[2]));
    ve_sehpl_x1 stage02 (.D(chain_d[2]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[2]));
    sg13g2_dlygate4sd3_1 stage_hold02 (.A(chain_q[2]), .X(chain_d[3]));
    ve_sehpl_x1 stage03 (.D(chain_d[3]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[3]));
    sg13g2_dlygate4sd3_1 stage_hold03 (.A(chain_q[3]), .X(chain_d[4]));
    ve_sehpl_x1 stage04 (.D(chain_d[4]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[4]));
    sg13g2_dlygate4sd3_1 stage_hold04 (.A(chain_q[4]), .X(chain_d[5]));
    ve_sehpl_x1 stage05 (.D(chain_d[5]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[5]));
    sg13g2_dlygate4sd3_1 stage_hold05 (.A(chain_q[5]), .X(chain_d[6]));
    ve_sehpl_x1 stage06 (.D(chain_d[6]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[6]));
    sg13g2_dlygate4sd3_1 stage_hold06 (.A(chain_q[6]), .X(chain_d[7]));
    ve_sehpl_x1 stage07 (.D(chain_d[7]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[7]));
    sg13g2_dlygate4sd3_1 stage_hold07 (.A(chain_q[7]), .X(chain_d[8]));
    ve_sehpl_x1 stage08 (.D(chain_d[8]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[8]));
    sg13g2_dlygate4sd3_1 stage_hold08 (.A(chain_q[8]), .X(chain_d[9]));
    ve_sehpl_x1 stage09 (.D(chain_d[9]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[9]));
    sg13g2_dlygate4sd3_1 stage_hold09 (.A(chain_q[9]), .X(chain_d[10]));
    ve_sehpl_x1 stage10 (.D(chain_d[10]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[10]));
    sg13g2_dlygate4sd3_1 stage_hold10 (.A(chain_q[10]), .X(chain_d[11]));
    ve_sehpl_x1 stage11 (.D(chain_d[11]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[11]));
    sg13g2_dlygate4sd3_1 stage_hold11 (.A(chain_q[11]), .X(chain_d[12]));
    ve_sehpl_x1 stage12 (.D(chain_d[12]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[12]));
    sg13g2_dlygate4sd3_1 stage_hold12 (.A(chain_q[12]), .X(chain_d[13]));
    ve_sehpl_x1 stage13 (.D(chain_d[13]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[13]));
    sg13g2_dlygate4sd3_1 stage_hold13 (.A(chain_q[13]), .X(chain_d[14]));
    ve_sehpl_x1 stage14 (.D(chain_d[14]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[14]));
    sg13g2_dlygate4sd3_1 stage_hold14 (.A(chain_q[14]), .X(chain_d[15]));
    ve_sehpl_x1 stage15 (.D(chain_d[15]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[15]));
    sg13g2_dlygate4sd3_1 stage_hold15 (.A(chain_q[15]), .X(chain_d[16]));
    ve_sehpl_x1 stage16 (.D(chain_d[16]), .CLK(pulse_clk), .CLKB(pulse_clkb), .Q_N(chain_q[16]));

    // triple register, transparent while CK is low
    sg13g2_inv_1 tmr_clock (.A(CK), .Y(tmr_clk));
    ve_latq_x1 tmr_latch_a (.D(pattern[0]), .CLK(tmr_clk), .CLKB(CK), .Q(tmr_a));
    ve_latq_x1 tmr_latch_b (.D(pattern[0]), .CLK(tmr_clk), .CLKB(CK), .Q(tmr_b));
    ve_latq_x1 tmr_latch_c (.D(pattern[0]), .CLK(tmr_clk), .CLKB(CK), .Q(tmr_c));
    assign VOTE_OUT = (tmr_a & tmr_b) | (tmr_a & tmr_c) | (tmr_b & tmr_c);

    // checker
    always @(posedge CK or negedge RST_N)
        if (!RST_N) begin
            warm <= 5'd0;
            error <= 1'b0;
        end else if (warm != 5'd31)
            warm <= warm + 5'd1;
        else if (chain_q[16] != pattern[CHAIN_LAG] || VOTE_OUT != pattern[VOTE_LAG])
            error <= 1'b1;

    assign ERROR = error;
    assign CHAIN_OUT = chain_q[16];
endmodule
