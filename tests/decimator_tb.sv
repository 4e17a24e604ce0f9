// ----------------------------------------------------------------------------
// decimator_tb.sv    self-checking testbench of the decimator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD_NS   = 3876.0;
    localparam real BIT_LAG_NS  = 20.0;
    localparam real HOST_LAG_NS = 150.0;
    localparam int  SEED        = 5;
    localparam int  MAX_CYCLES  = 20000;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic        start  = 1'b0;
    logic        bit_in = 1'b0;
    logic [15:0] d;
    logic        done;
    logic        rstint;

    decimator dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .START  (start),
        .BIT    (bit_in),
        .D      (d),
        .DONE   (done),
        .RSTINT (rstint)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference sequencing
    // ------------------------------------------------------------------------

    typedef enum {IDLE, RESETTING, INTEGRATING} mode_t;

    mode_t       mode;
    int          holdoff_left;
    int          phase;
    int          cycle;
    bit          reset_seen = 1'b0;
    logic [15:0] expect_d;
    logic        expect_done;
    logic        expect_rstint;

    bit [255:0]  stream;
    bit [255:0]  applied;
    int          stream_kind;
    int          words_expected;
    int          done_edges;
    int          conversions_accepted;
    int          failures;
    int          unknown_outputs;
    bit          d_bad, done_bad, rstint_bad;
    int          seed = SEED;

    // Hold-off length
    // The gate netlist keeps no parameters, so its build passes the RTL's
    // value as GATE_HOLDOFF.
    int          holdoff;
`ifdef GATE_HOLDOFF
    initial holdoff = `GATE_HOLDOFF;
`else
    initial holdoff = dut.HOLDOFF_CYCLES;
`endif

    function automatic int word_of(input bit [255:0] b);
        int s = 0;
        for (int k = 0; k < 256; k++)
            s += b[k] * (257 - k);
        return s;
    endfunction

    // Next stream
    // The kinds run in a fixed order so that every case appears early.
    task automatic load_stream();
        for (int k = 0; k < 256; k++) begin
            case (stream_kind)
                0:       stream[k] = (k == 0);
                1:       stream[k] = (k == 255);
                2:       stream[k] = 1'b1;
                3:       stream[k] = 1'b0;
                default: stream[k] = $urandom(seed) % 2;
            endcase
            if (stream_kind >= 4)
                seed = seed + 1;
        end
        stream_kind++;
    endtask

    always @(negedge rst_n) begin
        reset_seen    = 1'b1;
        holdoff_left  = holdoff;
        mode          = IDLE;
        phase         = 0;
        expect_d      = '0;
        expect_done   = 1'b0;
        expect_rstint = 1'b1;
    end

    always @(posedge clk) begin
        cycle++;
        if (rst_n && reset_seen) begin
            if (holdoff_left > 0) begin
                holdoff_left--;
            end else begin
                case (mode)
                    IDLE:
                        if (start) begin
                            mode        = RESETTING;
                            phase       = 0;
                            expect_done = 1'b0;
                            conversions_accepted++;
                            load_stream();
                        end
                    RESETTING: begin
                        phase++;
                        if (phase == 2) begin
                            mode          = INTEGRATING;
                            phase         = 0;
                            expect_done   = 1'b0;
                            expect_rstint = 1'b0;
                        end
                    end
                    INTEGRATING: begin
                        phase++;
                        if (phase == 256) begin
                            expect_d      = word_of(applied);
                            expect_done   = 1'b1;
                            expect_rstint = 1'b1;
                            words_expected++;
                            if (start) begin
                                mode  = RESETTING;
                                phase = 0;
                                conversions_accepted++;
                                load_stream();
                            end else begin
                                mode = IDLE;
                            end
                        end
                    end
                endcase
            end
        end

        // Decision as the comparator gives it. Outside integration it is random,
        // so a decision taken in the wrong cycle shows in the word.
        #(BIT_LAG_NS);
        if (mode == INTEGRATING && rst_n) begin
            bit_in         = stream[phase];
            applied[phase] = stream[phase];
        end else begin
            bit_in = $urandom(seed) % 2;
            seed   = seed + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Checks at mid-cycle
    // ------------------------------------------------------------------------

    task automatic flag(inout bit bad, input bit now_bad, input string what);
        if (now_bad && !bad) begin
            failures++;
            if (failures <= 20)
                $display("cycle %0d: %s (D=%0d DONE=%b RSTINT=%b, expected %0d %b %b)",
                         cycle, what, d, done, rstint, expect_d, expect_done, expect_rstint);
        end
        bad = now_bad;
    endtask

    always @(negedge clk) begin
        if (reset_seen) begin
            // Reduction XOR in place of $isunknown, which Icarus can report
            // as true for a fully known vector.
            if ((^{d, done, rstint}) === 1'bx)
                unknown_outputs++;
            flag(d_bad,      d      !== expect_d,      "word");
            flag(done_bad,   done   !== expect_done,   "DONE");
            flag(rstint_bad, rstint !== expect_rstint, "RSTINT");
        end
    end

    always @(posedge done) done_edges++;

    // ------------------------------------------------------------------------
    // Host actions
    // ------------------------------------------------------------------------

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #(HOST_LAG_NS);
    endtask

    task automatic wait_words(input int n);
        int target = words_expected + n;
        while (words_expected < target)
            cycles(1);
    endtask

    task automatic reset_pulse(input real low_ns);
        rst_n = 1'b0;
        #(low_ns);
        rst_n = 1'b1;
    endtask

    initial begin
        // Power-up, with START pulsed inside the hold-off and at its last edge
        #(1000.0);
        reset_pulse(2500.0);
        cycles(5);
        start = 1'b1;
        cycles(5);
        start = 1'b0;
        cycles(holdoff - 11);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(5);
        if (conversions_accepted != 0)
            flag(d_bad, 1'b1, "START taken during the hold-off");

        // START at the first edge after the hold-off only
        reset_pulse(2500.0);
        cycles(holdoff);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(1);
        if (conversions_accepted != 1)
            flag(d_bad, 1'b1, "START at the first idle edge not taken");
        wait_words(1);

        // START held high from the release
        reset_pulse(2500.0);
        start = 1'b1;

        // Back-to-back: one-hot, all ones, all zeros, random
        wait_words(8);

        // Single conversion after idle, with START during it
        start = 1'b0;
        cycles(40);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(1);
        start = 1'b1;
        cycles(3);
        start = 1'b0;
        cycles(100);
        start = 1'b1;
        cycles(7);
        start = 1'b0;
        wait_words(1);
        cycles(1);
        if (conversions_accepted != words_expected)
            flag(d_bad, 1'b1, "START taken during a conversion");

        // Reset mid-integration, then START held from release
        cycles(10);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(130);
        #(777.0);
        reset_pulse(300.0);
        start = 1'b1;
        wait_words(1);

        // Reset in a reset cycle, in the hold-off and just after a word
        cycles(1);
        #(1200.0);
        reset_pulse(9000.0);
        cycles(holdoff / 2);
        reset_pulse(100.0);
        wait_words(1);
        #(400.0);
        reset_pulse(50.0);
        wait_words(2);

        // Reset at arbitrary cycles
        for (int i = 0; i < 4; i++) begin
            cycles(1 + ($urandom(seed) % 300));
            seed = seed + 1;
            #(37.0 * i);
            reset_pulse(200.0 + 900.0 * i);
        end
        wait_words(2);
        start = 1'b0;
        cycles(5);

        if (done_edges != words_expected) begin
            failures++;
            $display("DONE rose %0d times for %0d words", done_edges, words_expected);
        end
        $display("words = %0d", words_expected);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "decimator testbench failed");
        $finish;
    end

    initial begin
        #(PERIOD_NS * MAX_CYCLES);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "decimator testbench did not finish");
    end

endmodule
