* Drain route estimate

* Wide drain routes carry inductance that RC extraction omits, so every bench
* places this in series with each cell drain.
*
* Rroute is the resistance that the extraction omits as well, taken from the drawn
* route for its power loss. The typical figures of the kit's parasitic ITF
* (sg13g2_typ, its CONDUCTOR and VIA lines) are TopMetal2 0.011 ohm/sq,
* TopMetal1 0.018 ohm/sq, Metal2 0.088 ohm/sq, 9 ohm a Via1 to Via4 cut, 2.2 ohm a
* TopVia1 cut and 1.1 ohm a TopVia2 cut.
*   drain bus: 5 um of TopMetal2 from the port to the farthest unit, the four
*   units feeding in along it, 234.5 um for the loss: 0.52 ohm
*   off the core: 150 um of 10 um TopMetal2 to the combiner, as the top's wire
*   estimate: 0.17 ohm
*   each unit from its strips to the bus (Via1 columns, Metal2 straps, two Via2
*   cuts a strap, 122 Via3, 84 Via4, 23 TopVia1 and 20 TopVia2 cuts, the TopMetal1
*   riser): 0.66 ohm, four units in parallel: 0.17 ohm
* The LEF's figures (TopMetal2 0.0145 ohm/sq, 20 ohm a Via1 to Via4 cut) give 1.3 ohm.
.subckt droute a b
Lroute a x 0.15n
Rroute x b 0.86
.ends droute
