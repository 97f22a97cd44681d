* halsh bench supply

* supply, powered up in 100 ns
* Every transient starts from all nodes at 0 V (uic) because the DC operating point of
* the whole circuit does not converge reliably: Newton runs into NaN in the kit models.
vsupply vdd 0 pwl(0 0 100n {vdd})
