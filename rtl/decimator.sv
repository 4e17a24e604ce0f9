// ----------------------------------------------------------------------------
// decimator.sv    second-order counting decimator with reset sequencing
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator #(
    parameter int HOLDOFF_CYCLES = 16
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        BIT,
    output logic [15:0] D,
    output logic        DONE,
    output logic        RSTINT
);

    localparam int RESET_CYCLES     = 2;
    localparam int INTEGRATE_CYCLES = 256;

    logic [1:0]  release_sync;
    logic        rst_n_sync;
    logic        holdoff;
    logic        start_pending;
    logic        resetting;
    logic        integrating;
    logic [7:0]  count;
    logic [15:0] acc2;
    logic [15:0] acc2_next;
    logic [8:0]  weight;

    // RSTINT is low only in the 256 integrating cycles, so the integrators
    // also stay reset in the hold-off and while idle.
    assign RSTINT = ~integrating;

    // Decision k is counted at integrating edge k + 1, where count still
    // holds k, so its weight 257 - k follows from the count.
    assign weight    = 9'd257 - {1'b0, count};
    assign acc2_next = acc2 + {7'd0, {9{BIT}} & weight};

    // Reset synchronizer
    // RST_N clears both flops at once and its release passes through both,
    // so the sequencing registers all leave reset on the same rising edge.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_n_sync = release_sync[1];

    // START during the hold-off
    // The flag is cleared by RST_N itself rather than the synchronized reset,
    // so a START pulsed in the two synchronizer cycles, when holdoff is
    // already set, is kept as well. The first edge after the hold-off is
    // always idle and takes the flag.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            start_pending <= 1'b0;
        else if (holdoff && START)
            start_pending <= 1'b1;
        else if (!holdoff)
            start_pending <= 1'b0;
    end

    // Sequencing
    // DONE rises only when a word is loaded into D. A START accepted from idle
    // clears DONE at that edge. With START held high, the next conversion is
    // accepted on the loading edge, and DONE then stays high through its two
    // reset cycles and falls as integration begins. Every word thus gives one
    // rising DONE edge. START during a conversion is ignored, and START during
    // the hold-off starts a conversion at the first idle edge.
    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            holdoff     <= 1'b1;
            resetting   <= 1'b0;
            integrating <= 1'b0;
            count       <= '0;
            D           <= '0;
            DONE        <= 1'b0;
        end else if (holdoff) begin
            count <= count + 1'b1;
            if (count == HOLDOFF_CYCLES - 1) begin
                holdoff <= 1'b0;
                count   <= '0;
            end
        end else if (resetting) begin
            count <= count + 1'b1;
            if (count == RESET_CYCLES - 1) begin
                resetting   <= 1'b0;
                integrating <= 1'b1;
                count       <= '0;
                DONE        <= 1'b0;
            end
        end else if (integrating) begin
            count <= count + 1'b1;
            if (count == INTEGRATE_CYCLES - 1) begin
                integrating <= 1'b0;
                resetting   <= START;
                D           <= acc2_next;
                DONE        <= 1'b1;
            end
        end else if (START || start_pending) begin
            resetting <= 1'b1;
            DONE      <= 1'b0;
        end
    end

    // Accumulator
    // The comparator is strobed just after each rising edge and holds BIT
    // through P1 and the following P2, so BIT is taken on the next rising
    // edge, far from the strobe and from the comparator's precharge. The
    // last decision goes straight into D on the loading edge. acc2 is
    // cleared on every edge outside integration and needs no asynchronous
    // reset, because integrating is cleared at once by RST_N.
    always_ff @(posedge CLK) begin
        if (!integrating)
            acc2 <= '0;
        else
            acc2 <= acc2_next;
    end

endmodule
