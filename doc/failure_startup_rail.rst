Outputs at the rail at power-up
===============================

Without the step guard and at a looser tolerance, runs of the whole modulator at ss_cold stopped
with "timestep too small" in the first clock, 0.7 to 1.13 us after the supplies start, while RST
was still high. Every node that moved fast at the stop belonged to the common-mode loop of an
integrator: both outputs of OTA2 rose together from 0.56 to 0.87 V in a single 200 ns step, with
the comparators' bottom plates following them. Runs that got through showed the same start on
both OTAs. The output common mode reached 1.03 V at ss_cold and 1.13 V at tt within 1 us and
came back to VCMO only after three clocks.

The cause is the start of the common-mode loop. At power-up ``cmc`` sits at 0 V, so the NMOS
sinks are off and the tail and PMOS sources charge both outputs towards VDDA. The switched banks
of ``cmfb`` move ``cmc`` by a third of the error each half clock, too slowly to stop them. The
step control takes long steps on the smooth rise and then one step across the bend where the
output devices leave saturation. Newton fails there, and the compiled PSP models retry from the
failed iterate, as described in the note on the clock generator's ramps.

Hand runs of 14 clocks at ss_cold and reltol 4e-3, with the switches placed in the parent deck,
sorted the cures:

.. list-table::
   :header-rows: 1

   * - Reset holds
     - Result
   * - nothing (released circuit)
     - stops at 1.05 us
   * - ``cmc`` at vbcm
     - stops at 0.71 us
   * - both outputs at VCMO
     - stops at 1.12 us, the 2 um switch cannot sink the folded current of a tail with its
       sinks off
   * - ``cmc`` at vbcm and both outputs at VCMO
     - runs through, outputs follow VCMO as the supply settles and sit within 0.1 V of it until
       RST falls

``cmfb`` now has an ``rst`` pin and three switches that are off in normal use: one from ``cmc``
to vbcm, sized as the bank switches, and one from each output to VCMO, sized as the reset switch
across the outputs in ``sc1``. Both integrators get them, and the drawn ``cmfb`` carries them.
