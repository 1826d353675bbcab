`timescale 1ns / 1ps

module weldo_seq_tb;

    localparam int STEP_CYCLES = 40;
    localparam int RECOVERY_CYCLES = 100;
    localparam real CLOCK_PERIOD = 1000.0;

    typedef enum int {
        GOOD,
        LO_STUCK_LOW,
        HI_STUCK_LOW,
        ILIM_STUCK_LOW,
        ILIM_STUCK_HIGH,
        LO_HIGH_IN_SHORT,
        HI_STUCK_HIGH,
        HI_HIGH_WHEN_OFF
    } fault_t;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       WIN_LO_OK = 1'b0;
    logic       WIN_HI_OK = 1'b0;
    logic       ILIM_OK = 1'b0;
    logic [3:0] LOAD;
    logic       SHORT;
    logic       TEST_EN;
    logic [6:0] STATUS;
    logic       DONE;

    // default dwell counts, so the bench also checks them
    weldo_seq dut (.*);

    always #(CLOCK_PERIOD / 2) CLK = ~CLK;

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // behavioural part
    // the flags are recomputed on a 97 ns grid so that they move
    // asynchronously to CLK, as the analog comparators do
    fault_t fault = GOOD;
    realtime enable_time = 0;
    realtime short_on_time = 0;
    realtime short_off_time = -1.0e9;
    realtime load_up_time = -1.0e9;

    always @(posedge TEST_EN) enable_time = $realtime;
    always @(posedge SHORT) short_on_time = $realtime;
    always @(negedge SHORT) short_off_time = $realtime;
    always @(LOAD) load_up_time = $realtime;

    always begin
        #97;
        part_flags();
    end

    task automatic part_flags();
        logic    lo, hi, ilim;
        realtime now;

        now = $realtime;
        lo = 1'b0;
        hi = 1'b0;
        ilim = 1'b0;

        // settling times: comparators 5 us, limit 1 us, load step dip 2 us, short recovery 30 us
        if (TEST_EN && now - enable_time > 5000) begin
            if (SHORT) begin
                hi = 1'b1;
                ilim = (now - short_on_time > 1000);
            end else begin
                hi = 1'b1;
                lo = (now - short_off_time > 30000) && (now - load_up_time > 2000);
                ilim = (now - short_off_time < 1500);
            end
        end

        case (fault)
            LO_STUCK_LOW:     lo = 1'b0;
            HI_STUCK_LOW:     hi = 1'b0;
            ILIM_STUCK_LOW:   ilim = 1'b0;
            ILIM_STUCK_HIGH:  if (TEST_EN) ilim = 1'b1;
            LO_HIGH_IN_SHORT: if (TEST_EN && SHORT) lo = 1'b1;
            HI_STUCK_HIGH:    if (TEST_EN) hi = 1'b1;
            HI_HIGH_WHEN_OFF: hi = 1'b1;
            default:          ;
        endcase

        WIN_LO_OK = lo;
        WIN_HI_OK = hi;
        ILIM_OK = ilim;
    endtask

    // expected drive per step as {LOAD, SHORT, TEST_EN}
    localparam logic [5:0] IDLE = 6'b0000_0_0;
    logic [5:0] drive_table [7] = '{
        6'b0001_0_0, 6'b0000_0_1, 6'b0001_0_1, 6'b0011_0_1,
        6'b1111_0_1, 6'b0000_1_1, 6'b0001_0_1
    };

    function automatic logic [5:0] drive();
        return {LOAD, SHORT, TEST_EN};
    endfunction

    // one complete test
    // outputs change on the rising edge and are sampled on the falling edge
    task automatic run_part(input fault_t part, input logic [6:0] expected,
                            input string name, input bit hold_start);
        int cycles;
        int dwell;

        fault = part;
        @(negedge CLK);
        START = 1'b1;
        repeat (3) @(negedge CLK);
        if (!hold_start)
            START = 1'b0;

        cycles = 0;
        while (drive() !== drive_table[0] && cycles < 10) begin
            @(negedge CLK);
            cycles++;
        end
        check(drive() === drive_table[0], {name, ": step 0 never began"});

        for (int step = 0; step < 7; step++) begin
            dwell = (step == 6) ? RECOVERY_CYCLES : STEP_CYCLES;
            cycles = 0;
            while (drive() === drive_table[step] && cycles <= dwell) begin
                check(DONE === 1'b0, $sformatf("%s: DONE high in step %0d", name, step));
                check(STATUS === (expected & 7'((1 << step) - 1)),
                      $sformatf("%s: STATUS %b in step %0d", name, STATUS, step));
                @(negedge CLK);
                cycles++;
            end
            check(cycles == dwell,
                  $sformatf("%s: step %0d lasted %0d cycles, expected %0d", name, step, cycles, dwell));
            if (step < 6)
                check(drive() === drive_table[step + 1],
                      $sformatf("%s: drive %b after step %0d", name, drive(), step));
        end

        // final word held until the next start
        repeat (50) begin
            check(drive() === IDLE, $sformatf("%s: drive %b after the test", name, drive()));
            check(DONE === 1'b1, {name, ": DONE low after the test"});
            check(STATUS === expected,
                  $sformatf("%s: STATUS %b, expected %b", name, STATUS, expected));
            @(negedge CLK);
        end
        START = 1'b0;
        repeat (5) @(negedge CLK);
        check(STATUS === expected && DONE === 1'b1, {name, ": result lost after START fell"});

        if (part == HI_STUCK_HIGH)
            $display("%-18s STATUS %b accepted %0d, known escape, expected pass", name, STATUS,
                     STATUS == 7'h7f && DONE);
        else
            $display("%-18s STATUS %b accepted %0d", name, STATUS, STATUS == 7'h7f && DONE);
    endtask

    initial begin
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);

        // part table
        run_part(GOOD,             7'b1111111, "good", 1'b0);
        run_part(LO_STUCK_LOW,     7'b0100001, "lo_stuck_low", 1'b0);
        run_part(HI_STUCK_LOW,     7'b0100001, "hi_stuck_low", 1'b0);
        run_part(ILIM_STUCK_LOW,   7'b1011111, "ilim_stuck_low", 1'b0);
        run_part(ILIM_STUCK_HIGH,  7'b0100001, "ilim_stuck_high", 1'b0);
        run_part(LO_HIGH_IN_SHORT, 7'b1011111, "lo_high_in_short", 1'b0);
        run_part(HI_STUCK_HIGH,    7'b1111111, "hi_stuck_high", 1'b0);
        run_part(HI_HIGH_WHEN_OFF, 7'b1111110, "hi_high_when_off", 1'b0);

        // a START held through the test starts exactly one test
        run_part(GOOD,             7'b1111111, "good_start_held", 1'b1);

        // START during a test is ignored
        fork
            run_part(GOOD, 7'b1111111, "good_start_again", 1'b0);
            begin
                repeat (100) @(negedge CLK);
                START = 1'b1;
                repeat (3) @(negedge CLK);
                START = 1'b0;
            end
        join

        // asynchronous reset in the middle of a test
        fault = GOOD;
        START = 1'b1;
        repeat (3) @(negedge CLK);
        START = 1'b0;
        repeat (120) @(negedge CLK);
        check(TEST_EN === 1'b1, "reset case: test not running");
        #(CLOCK_PERIOD / 4);
        RST_N = 1'b0;
        #1;
        check({drive(), STATUS, DONE} === 14'b0, "reset case: outputs not cleared at once");
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (20) @(negedge CLK);
        check({drive(), STATUS, DONE} === 14'b0, "reset case: outputs moved without START");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(CLOCK_PERIOD * 20000);
        $display("FAIL: watchdog");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

module weldo_seq_reset_tb;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       START = 1'b0;
    logic       WIN_LO_OK = 1'b0;
    logic       WIN_HI_OK = 1'b0;
    logic       ILIM_OK = 1'b0;
    logic [3:0] LOAD;
    logic       SHORT;
    logic       TEST_EN;
    logic [6:0] STATUS;
    logic       DONE;

    weldo_seq dut (.*);

    always #500 CLK = ~CLK;

    int unknown_outputs = 0;

    // every X or Z bit counts, once per sample
    task automatic sample(input string when_taken);
        logic [13:0] outputs;
        outputs = {LOAD, SHORT, TEST_EN, STATUS, DONE};
        for (int index = 0; index < 14; index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s at %0t ns", index, when_taken, $time);
            end
    endtask

    initial begin
        #10;
        RST_N = 1'b0;
        #10;
        sample("in reset, before any clock edge");
        repeat (5) @(negedge CLK);
        sample("in reset");
        RST_N = 1'b1;
        repeat (20) begin
            @(negedge CLK);
            sample("after reset");
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
