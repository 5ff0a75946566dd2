`timescale 1ns / 1ps

module cp_ctrl (
    input  logic        bus_clk,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic [1:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        bus_ready,

    input  logic [3:0]  fuse_trim,

    input  logic        ref_clk,
    output logic [2:0]  pin_range,
    output logic [3:0]  pin_trim,
    output logic        pin_tm_up,
    output logic        pin_tm_dn
);

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] STATUS  = 2'd1;
    localparam logic [1:0] PINS    = 2'd2;

    logic bus_rst_meta, bus_rst_n;
    logic ref_rst_meta, ref_rst_n;

    logic [3:0] fuse_value, fuse_shown;
    logic [3:0] word_shown;
    logic [4:0] word_mode;
    logic [3:0] word_trim;
    logic       request;
    logic       ack_meta, ack_sync;
    logic       applied;
    logic       accept;

    logic       request_meta, request_sync;
    logic       acknowledge;
    logic       loaded;
    logic [4:0] pin_mode;
    logic [3:0] pin_trim_word;

    // reset synchronisers, asserted at once and released on the domain's own edge
    always_ff @(posedge bus_clk or negedge rst_n)
        if (!rst_n) {bus_rst_n, bus_rst_meta} <= 2'b00;
        else        {bus_rst_n, bus_rst_meta} <= {bus_rst_meta, 1'b1};

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
        else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

    // bus domain
    assign applied   = ack_sync == request;
    assign bus_ready = applied && bus_rst_n;
    assign accept    = bus_write && bus_ready && bus_addr == CONTROL;

    // fuses are taken on every bus clock while reset is held, so the value at release stands
    always_ff @(posedge bus_clk)
        if (!bus_rst_n) fuse_value <= fuse_trim;

    always_ff @(posedge bus_clk)
        if (!bus_rst_n)  word_trim <= fuse_trim;
        else if (accept) word_trim <= bus_wdata[7:4];

    always_ff @(posedge bus_clk or negedge bus_rst_n)
        if (!bus_rst_n) begin
            word_mode <= 5'd0;
            request   <= 1'b0;
        end else if (accept) begin
            word_mode <= {bus_wdata[9:8], bus_wdata[2:0]};
            request   <= ~request;
        end

    always_ff @(posedge bus_clk or negedge bus_rst_n)
        if (!bus_rst_n) {ack_sync, ack_meta} <= 2'b00;
        else            {ack_sync, ack_meta} <= {ack_meta, acknowledge};

    // ref domain on falling edges, when no pump pulse is in flight
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) {request_sync, request_meta} <= 2'b00;
        else            {request_sync, request_meta} <= {request_meta, request};

    // the word stays put in the bus domain until the acknowledge is back, so it is stable here
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            pin_mode    <= 5'd0;
            loaded      <= 1'b0;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            pin_mode    <= word_mode;
            loaded      <= 1'b1;
            acknowledge <= request_sync;
        end

    always_ff @(negedge ref_clk)
        if (request_sync != acknowledge && ref_rst_n) pin_trim_word <= word_trim;

    // until the first word arrives the trim pins show the fuses, and before the bus clock has taken
    // them (reset held, bus clock not yet running) the fuse inputs themselves
    assign fuse_shown = bus_rst_n ? fuse_value : fuse_trim;
    assign word_shown = bus_rst_n ? word_trim : fuse_trim;
    assign pin_trim   = loaded ? pin_trim_word : fuse_shown;
    assign pin_range = pin_mode[2:0];
    assign pin_tm_up = pin_mode[3];
    assign pin_tm_dn = pin_mode[4];

    // pins are read across domains, and are steady whenever status shows the word applied
    always_comb
        case (bus_addr)
            CONTROL: bus_rdata = {6'd0, word_mode[4:3], word_shown, 1'b0, word_mode[2:0]};
            STATUS:  bus_rdata = {15'd0, applied};
            PINS:    bus_rdata = {6'd0, pin_tm_dn, pin_tm_up, pin_trim, 1'b0, pin_range};
            default: bus_rdata = 16'd0;
        endcase

endmodule
