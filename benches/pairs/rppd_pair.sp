* rppd pairs: relative resistance difference at equal current
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

* 20 kohm degeneration: 15 units of w=2u l=10u in series, about 1.33 kohm each
.subckt rppd_degeneration p m
XU1 p n1 0 rppd w=2u l=10u b=0 m=1
XU2 n1 n2 0 rppd w=2u l=10u b=0 m=1
XU3 n2 n3 0 rppd w=2u l=10u b=0 m=1
XU4 n3 n4 0 rppd w=2u l=10u b=0 m=1
XU5 n4 n5 0 rppd w=2u l=10u b=0 m=1
XU6 n5 n6 0 rppd w=2u l=10u b=0 m=1
XU7 n6 n7 0 rppd w=2u l=10u b=0 m=1
XU8 n7 n8 0 rppd w=2u l=10u b=0 m=1
XU9 n8 n9 0 rppd w=2u l=10u b=0 m=1
XU10 n9 n10 0 rppd w=2u l=10u b=0 m=1
XU11 n10 n11 0 rppd w=2u l=10u b=0 m=1
XU12 n11 n12 0 rppd w=2u l=10u b=0 m=1
XU13 n12 n13 0 rppd w=2u l=10u b=0 m=1
XU14 n13 n14 0 rppd w=2u l=10u b=0 m=1
XU15 n14 m 0 rppd w=2u l=10u b=0 m=1
.ends rppd_degeneration

* core unit
ICA 0 rca 20u
ICB 0 rcb 20u
XRCA rca 0 0 rppd w=2u l=2u b=0 m=1
XRCB rcb 0 0 rppd w=2u l=2u b=0 m=1

* ladder unit
ILA 0 rla 40u
ILB 0 rlb 40u
XRLA rla 0 0 rppd w=18u l=2u b=0 m=1
XRLB rlb 0 0 rppd w=18u l=2u b=0 m=1

* long narrow unit
INA 0 rna 20u
INB 0 rnb 20u
XRNA rna 0 0 rppd w=1u l=8u b=0 m=1
XRNB rnb 0 0 rppd w=1u l=8u b=0 m=1

* degeneration at I_b
IDA 0 rda 25u
IDB 0 rdb 25u
XRDA rda 0 rppd_degeneration
XRDB rdb 0 rppd_degeneration

.control
op
let core = 2 * (v(rca) - v(rcb)) / (v(rca) + v(rcb))
let ladder = 2 * (v(rla) - v(rlb)) / (v(rla) + v(rlb))
let narrow = 2 * (v(rna) - v(rnb)) / (v(rna) + v(rnb))
let degeneration = 2 * (v(rda) - v(rdb)) / (v(rda) + v(rdb))
echo rppd_core_rel = $&core
echo rppd_ladder_rel = $&ladder
echo rppd_narrow_rel = $&narrow
echo rppd_degeneration_rel = $&degeneration
.endc

.end
