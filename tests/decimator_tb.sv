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
    localparam int  SYNC_CYCLES = 2;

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
    int          sync_left;
    int          holdoff_left;
    bit          start_pending;
    int          phase;
    int          cycle;
    bit          reset_seen = 1'b0;
    logic [15:0] expect_d;
    logic        expect_done;
    logic        expect_rstint;

    bit [255:0]  stream;
    bit [255:0]  applied;
    int          stream_kind;
    bit          hold_stream = 1'b0;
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
        if (hold_stream)
            return;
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
        sync_left     = SYNC_CYCLES;
        holdoff_left  = holdoff;
        start_pending = 1'b0;
        mode          = IDLE;
        phase         = 0;
        expect_d      = '0;
        expect_done   = 1'b0;
        expect_rstint = 1'b1;
    end

    always @(posedge clk) begin
        cycle++;
        if (rst_n && reset_seen) begin
            if (start && (sync_left > 0 || holdoff_left > 0))
                start_pending = 1'b1;
            if (sync_left > 0) begin
                sync_left--;
            end else if (holdoff_left > 0) begin
                holdoff_left--;
            end else begin
                case (mode)
                    IDLE:
                        if (start || start_pending) begin
                            mode          = RESETTING;
                            phase         = 0;
                            expect_done   = 1'b0;
                            start_pending = 1'b0;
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

        // Decision as the comparator gives it, 20 ns after the edge that
        // strobes it, and counted at the next rising edge. Outside integration
        // it is random, so a decision taken in the wrong cycle shows in the word.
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

    task automatic miss(input string what);
        failures++;
        if (failures <= 20)
            $display("cycle %0d: %s", cycle, what);
    endtask

    // Expect one conversion accepted, its word and one DONE edge
    task automatic expect_one_word(input int accepted_before, input int edges_before,
                                   input string what);
        wait_words(1);
        cycles(1);
        if (conversions_accepted != accepted_before + 1)
            miss({what, ": conversion not taken"});
        if (done_edges != edges_before + 1)
            miss({what, ": not one DONE edge"});
    endtask

    // ------------------------------------------------------------------------
    // Release of RST_N at a phase of CLK
    // ------------------------------------------------------------------------

    // Registers of the RTL, or the outputs alone on the gate netlist
`ifdef GATE_HOLDOFF
    wire [63:0] dut_state = {d, done, rstint};
`else
    wire [63:0] dut_state = {dut.release_sync, dut.holdoff, dut.start_pending, dut.resetting,
                             dut.integrating, dut.count, dut.acc2, dut.D, dut.DONE};
`endif

    function automatic real release_phase_ns(input int i);
        case (i)
            0:       return 5.0;
            1:       return PERIOD_NS / 4.0;
            2:       return PERIOD_NS / 2.0 - 5.0;
            3:       return PERIOD_NS / 2.0 + 5.0;
            4:       return 3.0 * PERIOD_NS / 4.0;
            default: return PERIOD_NS - 5.0;
        endcase
    endfunction

    localparam int RELEASE_PHASES = 6;

    // Edges are counted from the last rising edge before the release, and
    // each state is read at mid-cycle.
    task automatic release_at_phase(input real phase_ns, output int rstint_fall,
                                    output int done_rise, output logic [63:0] state_holdoff,
                                    output logic [63:0] state_word);
        realtime edge0;
        @(posedge clk);
        #(HOST_LAG_NS);
        rst_n = 1'b0;
        @(posedge clk);
        edge0 = $realtime;
        #(phase_ns);
        rst_n = 1'b1;

        cycles(holdoff / 2);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        @(posedge clk);
        #(PERIOD_NS * 0.75);
        state_holdoff = dut_state;

        @(negedge rstint);
        rstint_fall = $rtoi(($realtime - edge0) / PERIOD_NS + 0.5);
        @(posedge done);
        done_rise = $rtoi(($realtime - edge0) / PERIOD_NS + 0.5);
        #(PERIOD_NS * 0.75);
        state_word = dut_state;
    endtask

    int          accepted_before;
    int          edges_before;
    int          rstint_fall [RELEASE_PHASES];
    int          done_rise [RELEASE_PHASES];
    logic [63:0] state_holdoff [RELEASE_PHASES];
    logic [63:0] state_word [RELEASE_PHASES];

    initial begin
        // Power-up, with START pulsed inside the hold-off and at its last edge
        #(1000.0);
        reset_pulse(2500.0);
        accepted_before = conversions_accepted;
        edges_before    = done_edges;
        cycles(5);
        start = 1'b1;
        cycles(5);
        start = 1'b0;
        cycles(holdoff + SYNC_CYCLES - 11);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(5);
        expect_one_word(accepted_before, edges_before, "START during the hold-off");

        // START at the first edge after the hold-off only
        reset_pulse(2500.0);
        accepted_before = conversions_accepted;
        cycles(holdoff + SYNC_CYCLES);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(1);
        if (conversions_accepted != accepted_before + 1)
            miss("START at the first idle edge not taken");

        // One more edge, so that the word of b[255] alone is checked at
        // mid-cycle before the next reset
        wait_words(1);
        cycles(1);

        // START pulsed in a synchronizer cycle
        reset_pulse(2500.0);
        accepted_before = conversions_accepted;
        edges_before    = done_edges;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        expect_one_word(accepted_before, edges_before, "START in a synchronizer cycle");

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

        // RST_N released at six phases of one cycle, START inside the hold-off,
        // and the last stream repeated so that the words agree
        hold_stream = 1'b1;
        for (int i = 0; i < RELEASE_PHASES; i++) begin
            release_at_phase(release_phase_ns(i), rstint_fall[i], done_rise[i],
                             state_holdoff[i], state_word[i]);
            $display("release %0.1f ns after the edge: RSTINT falls at edge %0d, DONE at edge %0d",
                     release_phase_ns(i), rstint_fall[i], done_rise[i]);
            if (rstint_fall[i] != rstint_fall[0] || done_rise[i] != done_rise[0])
                miss($sformatf("release %0.1f ns after the edge: other edges", release_phase_ns(i)));
            if (state_holdoff[i] !== state_holdoff[0] || state_word[i] !== state_word[0])
                miss($sformatf("release %0.1f ns after the edge: other state", release_phase_ns(i)));
        end
        if (rstint_fall[0] != SYNC_CYCLES + holdoff + 3)
            miss($sformatf("integration began at edge %0d after the release", rstint_fall[0]));
        cycles(5);

        if (done_edges != words_expected) begin
            failures++;
            $display("DONE rose %0d times for %0d words", done_edges, words_expected);
        end
        $display("words = %0d", words_expected);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $display("decimator testbench failed");
        $finish;
    end

    initial begin
        #(PERIOD_NS * MAX_CYCLES);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "decimator testbench did not finish");
    end

endmodule
