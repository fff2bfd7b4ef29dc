`timescale 1ns/1ps
module hk_regbank_tb;
    localparam CYCLES = 120;
    localparam WARM = 40;

    reg CK = 1'b0;
    reg RST_N = 1'b0;
    wire ERROR;
    wire CHAIN_OUT;
    wire VOTE_OUT;
    reg [15:0] model;
    integer cycle;
    integer checked;
    integer mismatches;
    integer unknown;

    hk_regbank dut (.CK(CK), .RST_N(RST_N), .ERROR(ERROR), .CHAIN_OUT(CHAIN_OUT), .VOTE_OUT(VOTE_OUT));

    initial begin
        $sdf_annotate(`SDF, dut);
    end

    always #10 CK = ~CK;

    // reference pattern, the same polynomial and seed as the block's source
    always @(posedge CK or negedge RST_N)
        if (!RST_N)
            model <= 16'hace1;
        else
            model <= {model[14:0], model[15] ^ model[14] ^ model[12] ^ model[3]};

    // The chain's output after a rising CK edge holds the bit that the source held eight cycles before it.
    always @(posedge CK)
        if (RST_N && cycle >= WARM) begin
            checked = checked + 1;
            if (^{CHAIN_OUT, VOTE_OUT, ERROR} === 1'bx)
                unknown = unknown + 1;
            else if (CHAIN_OUT !== model[8] || VOTE_OUT !== model[0] || ERROR !== 1'b0)
                mismatches = mismatches + 1;
        end

    initial begin
        cycle = 0;
        checked = 0;
        mismatches = 0;
        unknown = 0;
        #35 RST_N = 1'b1;
        repeat (CYCLES) begin
            @(posedge CK);
            cycle = cycle + 1;
        end
        #1 $display("hk_regbank cycles %0d checked %0d mismatches %0d unknown %0d", cycle, checked, mismatches, unknown);
        $finish;
    end
endmodule
