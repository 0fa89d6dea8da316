split_charge test: a supply current split by a known level
* ============================================================================
* measure_split.sp    supply charge split by a node's level
* ============================================================================
* Vsupply delivers 2 uA into Rload from 10 ns to 20 ns (20 fC).  The node
* enable is above 0.5 V from 12 ns to 18 ns, so 12 fC flow while it is high
* and 8 fC while it is low.

Vsupply supply 0 PWL(0 0 10n 0 10.001n 2 20n 2 20.001n 0)
Rload supply 0 1meg
Venable enable 0 PWL(0 0 12n 0 12.001n 1 18n 1 18.001n 0)
.tran 1p 30n

.control
run
let failed = 0

benches/measure/split_charge vsupply enable 0.5 0 25n
let above_fc = 1e15 * charge_above
let below_fc = 1e15 * charge_below
benches/measure/split_charge vsupply enable 0.5 15n 25n
let late_above_fc = 1e15 * charge_above
let late_below_fc = 1e15 * charge_below
benches/measure/split_charge vsupply enable 2 0 25n
let never_above_fc = 1e15 * charge_above
let never_below_fc = 1e15 * charge_below
let clean_failed = failed

benches/measure/split_charge vsupply enable 0.5 25n 5n
let reversed_failed = failed - clean_failed
let before = failed
benches/measure/split_charge vsupply enable 0.5 0 40n
let outside_failed = failed - before
let before = failed
benches/measure/split_charge vsupply nothing 0.5 0 25n
let missing_node_failed = failed - before
let before = failed
benches/measure/split_charge vnothing enable 0.5 0 25n
let missing_source_failed = failed - before
let before = failed
benches/measure/split_charge vsupply enable o.5 0 25n
let garbled_failed = failed - before

print above_fc below_fc late_above_fc late_below_fc never_above_fc never_below_fc clean_failed
print reversed_failed outside_failed missing_node_failed missing_source_failed garbled_failed
.endc
.end
