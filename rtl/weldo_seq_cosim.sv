`timescale 1ns / 1ps

// top level for ngspice d_cosim (ivlng), simulation only
module weldo_seq_cosim (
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

    // input hysteresis
    // adc_bridge reports X while an edge crosses the band between in_low and
    // in_high, and 0->X->1 would clock the flops twice, so every input keeps
    // its last known level until it reaches the other rail
    logic [5:0] pins;
    logic [5:0] held = 6'b0;

    assign pins = {CLK, RST_N, START, WIN_LO_OK, WIN_HI_OK, ILIM_OK};

    always @(pins) begin
        for (int index = 0; index < 6; index++)
            if (pins[index] === 1'b0 || pins[index] === 1'b1)
                held[index] = pins[index];
    end

    weldo_seq sequencer (
        .CLK       (held[5]),
        .RST_N     (held[4]),
        .START     (held[3]),
        .WIN_LO_OK (held[2]),
        .WIN_HI_OK (held[1]),
        .ILIM_OK   (held[0]),
        .LOAD      (LOAD),
        .SHORT     (SHORT),
        .TEST_EN   (TEST_EN),
        .STATUS    (STATUS),
        .DONE      (DONE)
    );

endmodule
