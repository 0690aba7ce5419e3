* Drain route estimate

* Wide drain routes carry inductance that RC extraction drops, so every bench
* places this in series with each cell drain.
.subckt droute a b
Lroute a x 0.15n
Rroute x b 0.1
.ends droute
