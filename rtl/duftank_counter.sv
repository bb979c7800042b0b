// Duftank test counter
`timescale 1ns/1ps

module duftank_counter (
    input  logic ref_clk,
    input  logic clk_div,
    input  logic rst_n,
    input  logic flag,
    output logic sout
);

    localparam int WAKE_CYCLES   = 16;
    localparam int WINDOW_CYCLES = 16;
    localparam int LOAD_DELAY    = 3;

    // Sequencer phases, counted in reference edges after the reset release
    localparam logic [5:0] WINDOW_OPEN  = 6'(WAKE_CYCLES - 1);
    localparam logic [5:0] WINDOW_CLOSE = 6'(WAKE_CYCLES + WINDOW_CYCLES - 1);
    localparam logic [5:0] LOAD_PHASE   = 6'(WAKE_CYCLES + WINDOW_CYCLES + LOAD_DELAY - 1);
    localparam logic [5:0] LAST_PHASE   = LOAD_PHASE + 6'd1;

    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;
    logic [1:0] flag_sync;
    logic [5:0] phase;
    logic       window;
    logic [8:0] frame;

    logic [1:0] div_reset_sync;
    logic       div_rst_n;
    logic [1:0] window_sync;
    logic [7:0] count;

    // Reset synchroniser, reference domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_sync[1];

    // Flag synchroniser
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) flag_sync <= 2'b00;
        else            flag_sync <= {flag_sync[0], flag};
    end

    // Wake-up wait and counting window
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase  <= '0;
            window <= 1'b0;
        end else begin
            if (phase != LAST_PHASE) phase <= phase + 6'd1;
            if (phase == WINDOW_OPEN)  window <= 1'b1;
            if (phase == WINDOW_CLOSE) window <= 1'b0;
        end
    end

    // Frame shifter
    // The count is taken from the clk_div domain without a handshake. It stops two
    // clk_div cycles after the synchronised window falls, which is well inside the
    // three reference cycles before the load for any clk_div above 64 MHz, so it is
    // quasi-static here. With clk_div stopped it keeps its reset value of 0.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            frame <= '0;
            sout  <= 1'b0;
        end else if (phase == LOAD_PHASE) begin
            frame <= {count, flag_sync[1]};
            sout  <= 1'b1;
        end else begin
            frame <= {frame[7:0], 1'b0};
            sout  <= frame[8];
        end
    end

    // Reset synchroniser, divided-clock domain
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};
    end
    assign div_rst_n = div_reset_sync[1];

    // Window synchroniser and edge counter
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            window_sync <= 2'b00;
            count       <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            if (window_sync[1] && count != 8'hff) count <= count + 8'd1;
        end
    end

endmodule
