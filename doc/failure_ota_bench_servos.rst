Servos of the frozen amplifier benches
======================================

In a frozen switch state the summing nodes and ``cmc`` see only capacitors at DC, so the AC and
noise benches hold them with servos through large resistors. Two of these servos moved the figures
that they were meant to leave alone. Both showed in ``signoff sim`` runs of ``ota1_ac`` (at tt and
ff_hot) on the extracted first integrator (``ota``, ``cmfb`` and ``sc1`` drawn).

Common-mode control
-------------------

``cmc`` was driven from the output common mode with a gain of 10 through 100 MOhm, aimed at the
level found by a clocked transient. That path loads ``cmc`` with 0.1 uS, and it lowered the
common-mode phase margin by up to 0.8 deg at tt (86.66 against 87.43 deg in p2, 85.12 against 85.59
deg in p1 in ``ota1_ac``). A gain of 1 left the level 3.6 mV off, because leakage into ``cmc`` needs
a stiffer servo.

In steady state each CMFB bank arrives charged to VCMO - vbcm and shares its charge with the sensing
capacitors, so these hold the outputs' common mode exactly VCMO - vbcm above ``cmc``. The servo now
enforces that relation through a transconductance of 10 uS that follows a 1 s low-pass filter. It
holds the relation within 0.1 mV at DC and adds nothing that the loop gains can see above 1 Hz. The
phase is wrapped into one turn before the margins are read, because the servo turns it below 1 Hz.

Summing nodes
-------------

Each summing node was held at VCMI through 10 MOhm. Leakage into the summing nodes reaches 2 nA at
ff_hot, so their common mode sat 19 mV above VCMI, and ``gain_db`` of ``ota1_ac`` read 81.51 dB
where 81.49 dB is right. A second servo of the same kind now holds their common mode within 1 mV.
The differential servo is unchanged. It leaves the outputs about 0.2 mV short of the level they are
held at, for example 0.4098 V where 0.41 V is asked, and the benches accept 1%.

Every operating point of ``ota1_ac`` and ``ota2_ac`` is now checked against its servo levels, and a
bench prints no figure from a point that misses them, because a failed operating point turns
silently into a transient one.
