* Supplies and references of the benches that run at DC: core, sense replica, reference current, vref
vsup vdd 0 {vdd}
vsense_supply vsense 0 {vdd}
iref vdd iref 12.5u
rref vdd iref 100meg
vref_source vref_raw 0 {vdd - 0.2}
rvref vref_raw vref 1k
cvref vref 0 2p
