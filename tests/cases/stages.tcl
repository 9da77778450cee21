# =============================================================================
# stages.tcl
# Stage split and stage chains of the six cells, written from the netlists
# =============================================================================
# Per cell: stages in drive order as {output pull_up pull_down internal}, and
# per arc state (pin/side) the chain as {stage input sides}.

set expected_stages {
    sg13g2_inv_1 {
        stages {
            {Y {XP0} {XN0} {}}
        }
        chains {
            A/none {{Y A {}}}
        }
    }
    sg13g2_nor2_1 {
        stages {
            {Y {XP0 XP1} {XN0 XN1} {net1}}
        }
        chains {
            A/B0 {{Y A {B 0}}}
            B/A0 {{Y B {A 0}}}
        }
    }
    sg13g2_nand3_1 {
        stages {
            {Y {XP0 XP1 XP2} {XN0 XN1 XN2} {net2 net3}}
        }
        chains {
            A/B1C1 {{Y A {B 1 C 1}}}
            B/A1C1 {{Y B {A 1 C 1}}}
            C/A1B1 {{Y C {A 1 B 1}}}
        }
    }
    sg13g2_a21oi_1 {
        stages {
            {Y {XP0 XP1 XP2} {XN0 XN1 XN2} {net1 net2}}
        }
        chains {
            A1/A21B10   {{Y A1 {A2 1 B1 0}}}
            A2/A11B10   {{Y A2 {A1 1 B1 0}}}
            B1/A10A20   {{Y B1 {A1 0 A2 0}}}
            B1/A10A21   {{Y B1 {A1 0 A2 1}}}
            B1/A11A20   {{Y B1 {A1 1 A2 0}}}
        }
    }
    sg13g2_xnor2_1 {
        stages {
            {net1 {XP0 XP1} {XN0 XN1} {net2}}
            {Y {XP2 XP3 XP4} {XN2 XN3 XN4} {net3 net4}}
        }
        chains {
            A/B0 {{Y A {B 0 net1 1}}}
            A/B1 {{net1 A {B 1}} {Y net1 {A !in B 1}}}
            B/A0 {{Y B {A 0 net1 1}}}
            B/A1 {{net1 B {A 1}} {Y net1 {A 1 B !in}}}
        }
    }
    sg13g2_buf_8 {
        stages {
            {net1 {XP0} {XN0} {}}
            {X {XP1} {XN1} {}}
        }
        chains {
            A/none {{net1 A {}} {X net1 {}}}
        }
    }
}
