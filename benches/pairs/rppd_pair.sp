* rppd pairs: relative resistance difference at equal current
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

* I_b degeneration RS1/RS2: six units of w=2.5u l=40u in series, about 25 kohm
.subckt rppd_degeneration p m
XU1 p n1 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
XU2 n1 n2 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
XU3 n2 n3 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
XU4 n3 n4 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
XU5 n4 n5 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
XU6 n5 m 0 rppd w=2.5e-6 l=40e-6 b=0 m=1
.ends rppd_degeneration

* core unit of R1 and R2a at I_C
ICA 0 rca 20u
ICB 0 rcb 20u
XRCA rca 0 0 rppd w=2e-6 l=2e-6 b=0 m=1
XRCB rcb 0 0 rppd w=2e-6 l=2e-6 b=0 m=1

* ladder unit at the current of R_PTAT
ILA 0 rla 45u
ILB 0 rlb 45u
XRLA rla 0 0 rppd w=21e-6 l=2e-6 b=0 m=1
XRLB rlb 0 0 rppd w=21e-6 l=2e-6 b=0 m=1

* divider unit of R_top and R_bot
INA 0 rna 25u
INB 0 rnb 25u
XRNA rna 0 0 rppd w=1e-6 l=8e-6 b=0 m=1
XRNB rnb 0 0 rppd w=1e-6 l=8e-6 b=0 m=1

* degeneration at I_b
IDA 0 rda 25u
IDB 0 rdb 25u
XRDA rda 0 rppd_degeneration
XRDB rdb 0 rppd_degeneration

.control
op
let core = 2 * (v(rca) - v(rcb)) / (v(rca) + v(rcb))
let ladder = 2 * (v(rla) - v(rlb)) / (v(rla) + v(rlb))
let divider = 2 * (v(rna) - v(rnb)) / (v(rna) + v(rnb))
let degeneration = 2 * (v(rda) - v(rdb)) / (v(rda) + v(rdb))
* unit resistances, for the shares of R_PTAT
let core_ohm = (v(rca) + v(rcb)) / 40u
let ladder_ohm = (v(rla) + v(rlb)) / 90u
echo rppd_core_rel = $&core
echo rppd_ladder_rel = $&ladder
echo rppd_divider_rel = $&divider
echo rppd_degeneration_rel = $&degeneration
echo rppd_core_ohm = $&core_ohm
echo rppd_ladder_ohm = $&ladder_ohm
.endc

.end
