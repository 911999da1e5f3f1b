module deser #(
    parameter int LOAD_COPIES = 5
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    output logic [15:0] word,
    output logic [15:0] edge_word,
    output logic        word_valid,
    output logic [LOAD_COPIES-1:0] word_load
);

    logic half;
    logic [7:0] data_low;
    logic [7:0] edges_low;

    // Every word-rate flop loads on the edge that loads the word register. The enable has one ck_word cycle to
    // reach some 300 flops a slice, so it is driven by copies of half, each toggling beside it, that keep apart.
    (* keep *) logic [LOAD_COPIES-1:0] load_copies;
    assign word_load = load_copies;

    // the earlier cycle goes in the low byte, so bit 0 is the earliest bit
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            half <= 1'b0;
            load_copies <= '0;
            data_low <= 8'd0;
            edges_low <= 8'd0;
            word <= 16'd0;
            edge_word <= 16'd0;
            word_valid <= 1'b0;
        end else begin
            half <= ~half;
            load_copies <= ~load_copies;
            word_valid <= half;
            if (half) begin
                word <= {data, data_low};
                edge_word <= {edges, edges_low};
            end else begin
                data_low <= data;
                edges_low <= edges;
            end
        end
    end

endmodule
