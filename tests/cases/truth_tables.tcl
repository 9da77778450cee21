# =============================================================================
# truth_tables.tcl
# Six cells' truth tables and arc states, written by hand
# =============================================================================
#
# truth_tables: cell -> {inputs truth function arcs}
#   inputs    input pins in the order of the kit's netlist
#   truth     output bit for each input vector; entry v has input i at bit
#             (n-1-i) of v, so the first input is the most significant bit
#   function  expected Liberty function string
#   arcs      expected arc states: switching pin, held side inputs and sense
#             (negative_unate when the output falls as the pin rises)

set truth_tables {
    sg13g2_inv_1 {
        inputs {A}
        truth {1 0}
        function "!A"
        arcs {
            {pin A side {} sense negative_unate}
        }
    }
    sg13g2_nor2_1 {
        inputs {A B}
        truth {1 0 0 0}
        function "!(A+B)"
        arcs {
            {pin A side {B 0} sense negative_unate}
            {pin B side {A 0} sense negative_unate}
        }
    }
    sg13g2_nand3_1 {
        inputs {A B C}
        truth {1 1 1 1 1 1 1 0}
        function "!(A&B&C)"
        arcs {
            {pin A side {B 1 C 1} sense negative_unate}
            {pin B side {A 1 C 1} sense negative_unate}
            {pin C side {A 1 B 1} sense negative_unate}
        }
    }
    sg13g2_a21oi_1 {
        inputs {A1 A2 B1}
        truth {1 0 1 0 1 0 0 0}
        function "!(A1&A2+B1)"
        arcs {
            {pin A1 side {A2 1 B1 0} sense negative_unate}
            {pin A2 side {A1 1 B1 0} sense negative_unate}
            {pin B1 side {A1 0 A2 0} sense negative_unate}
            {pin B1 side {A1 0 A2 1} sense negative_unate}
            {pin B1 side {A1 1 A2 0} sense negative_unate}
        }
    }
    sg13g2_xnor2_1 {
        inputs {A B}
        truth {1 0 0 1}
        function "!(A^B)"
        arcs {
            {pin A side {B 0} sense negative_unate}
            {pin A side {B 1} sense positive_unate}
            {pin B side {A 0} sense negative_unate}
            {pin B side {A 1} sense positive_unate}
        }
    }
    sg13g2_buf_8 {
        inputs {A}
        truth {0 1}
        function "A"
        arcs {
            {pin A side {} sense positive_unate}
        }
    }
}
