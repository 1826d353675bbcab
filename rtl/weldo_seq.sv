`timescale 1ns / 1ps

module weldo_seq #(
    parameter int unsigned STEP_CYCLES = 40,
    parameter int unsigned RECOVERY_CYCLES = 100
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       WIN_LO_OK,
    input  logic       WIN_HI_OK,
    input  logic       ILIM_OK,
    output logic [3:0] LOAD,
    output logic       SHORT,
    output logic       TEST_EN,
    output logic [6:0] STATUS,
    output logic       DONE
);

    localparam int unsigned LONGEST = (RECOVERY_CYCLES > STEP_CYCLES) ? RECOVERY_CYCLES : STEP_CYCLES;
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;
    localparam logic [2:0] LAST_STEP = 3'd6;

    // flag and start synchronizers
    logic [1:0] win_lo_sync;
    logic [1:0] win_hi_sync;
    logic [1:0] ilim_sync;
    logic [1:0] start_sync;
    logic       start_last;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            win_lo_sync <= 2'b00;
            win_hi_sync <= 2'b00;
            ilim_sync   <= 2'b00;
            start_sync  <= 2'b00;
            start_last  <= 1'b0;
        end else begin
            win_lo_sync <= {win_lo_sync[0], WIN_LO_OK};
            win_hi_sync <= {win_hi_sync[0], WIN_HI_OK};
            ilim_sync   <= {ilim_sync[0], ILIM_OK};
            start_sync  <= {start_sync[0], START};
            start_last  <= start_sync[1];
        end
    end

    logic win_lo;
    logic win_hi;
    logic ilim;
    logic start_edge;

    assign win_lo = win_lo_sync[1];
    assign win_hi = win_hi_sync[1];
    assign ilim = ilim_sync[1];
    assign start_edge = start_sync[1] & ~start_last;

    // step control
    logic                  running;
    logic [2:0]            step;
    logic [COUNT_BITS-1:0] count;
    logic                  step_end;
    logic                  pass;

    always_comb begin
        if (step == LAST_STEP)
            step_end = (count == COUNT_BITS'(RECOVERY_CYCLES - 1));
        else
            step_end = (count == COUNT_BITS'(STEP_CYCLES - 1));
    end

    always_comb begin
        case (step)
            3'd0:    pass = ~win_lo & ~win_hi & ~ilim;
            3'd5:    pass = ~win_lo & ilim;
            default: pass = win_lo & win_hi & ~ilim;
        endcase
    end

    // drive of the test block for a given step
    function automatic logic [5:0] drive(input logic [2:0] index);
        case (index)
            3'd0:    drive = {4'b0001, 1'b0, 1'b0};
            3'd1:    drive = {4'b0000, 1'b0, 1'b1};
            3'd2:    drive = {4'b0001, 1'b0, 1'b1};
            3'd3:    drive = {4'b0011, 1'b0, 1'b1};
            3'd4:    drive = {4'b1111, 1'b0, 1'b1};
            3'd5:    drive = {4'b0000, 1'b1, 1'b1};
            3'd6:    drive = {4'b0001, 1'b0, 1'b1};
            default: drive = 6'b0;
        endcase
    endfunction

    // sequencer
    // outputs are registered so that the analog switches never see decode glitches
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running <= 1'b0;
            step    <= 3'd0;
            count   <= '0;
            STATUS  <= 7'b0;
            DONE    <= 1'b0;
            {LOAD, SHORT, TEST_EN} <= 6'b0;
        end else if (!running) begin
            if (start_edge) begin
                running <= 1'b1;
                step    <= 3'd0;
                count   <= '0;
                STATUS  <= 7'b0;
                DONE    <= 1'b0;
                {LOAD, SHORT, TEST_EN} <= drive(3'd0);
            end
        end else if (step_end) begin
            STATUS[step] <= pass;
            count <= '0;
            if (step == LAST_STEP) begin
                running <= 1'b0;
                step    <= 3'd0;
                DONE    <= 1'b1;
                {LOAD, SHORT, TEST_EN} <= 6'b0;
            end else begin
                step <= step + 3'd1;
                {LOAD, SHORT, TEST_EN} <= drive(step + 3'd1);
            end
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
