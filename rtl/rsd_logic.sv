// ----------------------------------------------------------------------------
// rsd_logic.sv   RSD correction, thermometer decoding and channel tagging
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rsd_logic (
    input  logic        clk_dig,
    input  logic        en,
    input  logic        rdy,
    input  logic        ch,
    input  logic [13:0] t1,
    input  logic [6:0]  t2,
    output logic [5:0]  code,
    output logic        code_ch,
    output logic        valid
);

    // Pipeline depth, in clk_dig cycles from reset release to the first
    // code whose sample was tracked with every clock running.
    localparam int unsigned DEPTH = 3;

    logic       run_sync;
    logic [3:0] stage1_count;
    logic       stage1_ch;
    logic [1:0] depth_count;

    // thermometer through Gray code
    function automatic logic [3:0] stage1_ones(input logic [13:0] c);
        logic [3:0] gray;
        gray[3] = c[7];
        gray[2] = c[3] & ~c[11];
        gray[1] = (c[1] & ~c[5]) | (c[9] & ~c[13]);
        gray[0] = (c[0] & ~c[2]) | (c[4] & ~c[6]) | (c[8] & ~c[10]) | c[12];
        stage1_ones[3] = gray[3];
        stage1_ones[2] = gray[3] ^ gray[2];
        stage1_ones[1] = gray[3] ^ gray[2] ^ gray[1];
        stage1_ones[0] = gray[3] ^ gray[2] ^ gray[1] ^ gray[0];
    endfunction

    function automatic logic [2:0] stage2_ones(input logic [6:0] c);
        logic [2:0] gray;
        gray[2] = c[3];
        gray[1] = c[1] & ~c[5];
        gray[0] = (c[0] & ~c[2]) | (c[4] & ~c[6]);
        stage2_ones[2] = gray[2];
        stage2_ones[1] = gray[2] ^ gray[1];
        stage2_ones[0] = gray[2] ^ gray[1] ^ gray[0];
    endfunction

    // reset synchroniser
    // One flop is enough: en and rdy have a whole clk_dig period to settle.
    always_ff @(posedge clk_dig or negedge en)
        if (!en) run_sync <= 1'b0;
        else     run_sync <= rdy;

    // stage-1 decision waits one sample for its residue
    always_ff @(posedge clk_dig or negedge run_sync)
        if (!run_sync) begin
            stage1_count <= '0;
            stage1_ch    <= 1'b0;
        end else begin
            stage1_count <= stage1_ones(t1);
            stage1_ch    <= ch;
        end

    // corrected code
    always_ff @(posedge clk_dig or negedge run_sync)
        if (!run_sync) begin
            code    <= '0;
            code_ch <= 1'b0;
        end else begin
            code    <= {stage1_count, 2'b00} + {3'b000, stage2_ones(t2)};
            code_ch <= stage1_ch;
        end

    // valid after the pipeline depth
    always_ff @(posedge clk_dig or negedge run_sync)
        if (!run_sync) begin
            depth_count <= '0;
            valid       <= 1'b0;
        end else if (depth_count != DEPTH[1:0]) begin
            depth_count <= depth_count + 2'd1;
        end else begin
            valid <= 1'b1;
        end

endmodule
