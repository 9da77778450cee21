// =============================================================================
// inv_chain.v
// Eight chains of five inverters
// =============================================================================

// Each stage is a module kept in the hierarchy, because Yosys otherwise folds
// every double inversion into a plain connection.
(* keep_hierarchy *)
module inv_chain_stage (
    input  wire a,
    output wire y
);
    assign y = ~a;
endmodule

module inv_chain (
    input  wire [7:0] a,
    output wire [7:0] y
);
    wire [7:0] s1;
    wire [7:0] s2;
    wire [7:0] s3;
    wire [7:0] s4;

    inv_chain_stage g1 [7:0] (.a(a),  .y(s1));
    inv_chain_stage g2 [7:0] (.a(s1), .y(s2));
    inv_chain_stage g3 [7:0] (.a(s2), .y(s3));
    inv_chain_stage g4 [7:0] (.a(s3), .y(s4));
    inv_chain_stage g5 [7:0] (.a(s4), .y(y));
endmodule
