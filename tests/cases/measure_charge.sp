supply_charge, rising_charge and mid_rail test: known currents and levels
* ============================================================================
* measure_charge.sp    charge and level measurements against known answers
* ============================================================================
* Vsupply delivers 2 uA into Rload from 10 ns to 20 ns (20 fC).  The line
* current through Vprobe is +10 uA from 30 ns to 31 ns and -10 uA from 40 ns
* to 41 ns, so 10 fC flows in while it rises and the integral is zero.  At
* 50 ns the three nodes sit at 0.1, 0.7 and 1.3 V of a 1.4 V supply.

Vsupply supply 0 PWL(0 0 10n 0 10.001n 2 20n 2 20.001n 0)
Rload supply 0 1meg
Iline 0 line PWL(0 0 30n 0 30.001n 10u 31n 10u 31.001n 0 40n 0 40.001n -10u 41n -10u 41.001n 0)
Vprobe line load 0
Rline load 0 1
Vlow low 0 0.1
Vmid mid 0 0.7
Vhigh high 0 1.3
.tran 1p 60n

.control
run
let failed = 0

benches/measure/supply_charge vsupply 0 25n
let supply_fc = 1e15 * charge
benches/measure/rising_charge vprobe 25n 45n
let rising_fc = 1e15 * charge
let clean_failed = failed
benches/measure/supply_charge vsupply 25n 5n
let reversed_failed = failed - clean_failed
benches/measure/supply_charge vsupply 0 70n
let late_failed = failed - clean_failed - reversed_failed

set cell_nodes = ( low high )
benches/measure/mid_rail 50n 1.4
let rails_only = mid_rail_nodes
set cell_nodes = ( low mid high )
benches/measure/mid_rail 50n 1.4
let with_middle = mid_rail_nodes
let before_missing = failed
set cell_nodes = ( low nothing )
benches/measure/mid_rail 50n 1.4
let missing_nodes = mid_rail_nodes
let missing_failed = failed - before_missing

print supply_fc rising_fc clean_failed reversed_failed late_failed rails_only with_middle missing_nodes missing_failed
.endc
.end
