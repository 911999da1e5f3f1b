module deser (
    input  logic        clk,
    input  logic        rst,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    output logic [15:0] word,
    output logic [15:0] edge_word,
    output logic        word_valid,
    output logic        word_load
);

    logic half;
    logic [7:0] data_low;
    logic [7:0] edges_low;

    // every word-rate flop loads on the edge that loads the word register
    assign word_load = half;

    // the earlier cycle goes in the low byte, so bit 0 is the earliest bit
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            half <= 1'b0;
            data_low <= 8'd0;
            edges_low <= 8'd0;
            word <= 16'd0;
            edge_word <= 16'd0;
            word_valid <= 1'b0;
        end else begin
            half <= ~half;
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
