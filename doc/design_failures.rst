Design failures
===============

Each entry gives what failed, its cause and the fix.

Supply pair node parked at ground
---------------------------------

The first eq_switches pulled the node between the two supply PMOS (mid) to vss while the pair was open, because a
floating mid was kicked to 1.32 V by the hold gate and then leaked into vdde, which made the hold driver's vdd charge
follow vdde by 13 fC for 125 mV. Charging mid back from vss at every supply start cost the engine rail about 100 fC
a phase, and with it the low-range headroom. The vdde-side switch is now closed in recharge and supply (its request
is rch or sup), so mid rests on vdde whenever it is cut off from the bank, and the pull-down was removed.

Supply switch gate charge against headroom
------------------------------------------

A 56 um vdde-side switch (150 Ohm pair) drew 117 to 164 fC a cycle from vdde through its driver, which leaves the
low range below 0.80 V at 1.08 V and cap bcs. With the 10 pF reservoir on vdde the pair only has to settle between
clock edges, so the switch was cut to 16 um (about 400 Ohm for the pair at slow_cold) and its driver scaled with it.

Engine overhead larger than the low-range load
----------------------------------------------

The first engine stand-in scaled its unit load by a quarter in the low range and drew 1.97 times the full low-range
load at the headroom condition, because the lane drivers' own switched capacitance does not scale with the load
capacitors. Codes are now set from the charge measured per code at typical (36 fC a phase), and every bench prints
the load it drew, held by the load rows.

Time step capped by the print step
----------------------------------

A whole-circuit transient written as ``tran 0.1n`` ran at about 2.6 CPU-minutes per simulated microsecond, because
ngspice caps its largest step at the print step. ``tran 1n`` lets it take long steps on the ramps, which cut the
time points by a third.

Co-simulation library name and path
-----------------------------------

``ngspice vlnggen`` names its library after the first ``.v`` source, so with only SystemVerilog sources it wrote a
hidden ``.so``. The Makefile renames it. d_cosim does not expand ``$ROOT`` itself, and a library that fails to load
leaves every output low with a single message, so the sequencer demonstration deck fails its own measures on such a
run instead of printing a clean table.

Sequencer reset test left every output unknown
----------------------------------------------

The Icarus reset test declared rst_n low from time zero, so no falling edge reached the registers and every output
stayed unknown. The testbench now drives rst_n high and then low at 2 ns.
