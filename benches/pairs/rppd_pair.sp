* rppd pairs: relative resistance difference at equal current
* header.spice (run folder): mismatch libraries, seed, temperature
.include header.spice

* I_b degeneration RS1/RS2: six units of w=3u l=40u in series, about 21 kohm
.subckt rppd_degeneration p m
XU1 p n1 0 rppd w=3e-6 l=40e-6 b=0 m=1
XU2 n1 n2 0 rppd w=3e-6 l=40e-6 b=0 m=1
XU3 n2 n3 0 rppd w=3e-6 l=40e-6 b=0 m=1
XU4 n3 n4 0 rppd w=3e-6 l=40e-6 b=0 m=1
XU5 n4 n5 0 rppd w=3e-6 l=40e-6 b=0 m=1
XU6 n5 m 0 rppd w=3e-6 l=40e-6 b=0 m=1
.ends rppd_degeneration

* core unit of R1 and R2a at I_C
ICA 0 rca 24.4u
ICB 0 rcb 24.4u
XRCA rca 0 0 rppd w=4.53e-6 l=4e-6 b=0 m=1
XRCB rcb 0 0 rppd w=4.53e-6 l=4e-6 b=0 m=1

* ladder unit at the current of R_PTAT
ILA 0 rla 55u
ILB 0 rlb 55u
XRLA rla 0 0 rppd w=47.4e-6 l=4e-6 b=0 m=1
XRLB rlb 0 0 rppd w=47.4e-6 l=4e-6 b=0 m=1

* divider unit of R_top and R_bot
INA 0 rna 27u
INB 0 rnb 27u
XRNA rna 0 0 rppd w=1.92e-6 l=16e-6 b=0 m=1
XRNB rnb 0 0 rppd w=1.92e-6 l=16e-6 b=0 m=1

* degeneration at I_b
IDA 0 rda 30.5u
IDB 0 rdb 30.5u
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
