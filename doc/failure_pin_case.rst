Reset and enable nets joined to their pins
==========================================

In the first modulator netlist the reset driver wrote its output to a net named ``rst`` and the
enable buffer to ``dwa_en``. The pins of ``sdm`` are ``RST`` and ``DWA_EN``. ngspice ignores case,
so each driver's output was the pin itself: the second reset inverter fought the bench's 1 kOhm
source, and the enable buffer drove its own input.

The inner nets are now ``reset``, ``resetb`` and ``enable``. Give every inner net of a cell a
name that no port of the cell has in any case.
