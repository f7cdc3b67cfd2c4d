Crossing runs
=============

The corners of the sign-off move process, supply, temperature and passives together. The specification's ranges also allow them to cross, so each block's shortest bench is run once more, outside CI, at the two crossings below. The passives are at the extreme opposite to the transistors, and both crossings take the low supply. You can repeat these runs with ``make crossings``, which takes about 9 minutes on two cores.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.08
     - 85
     - wcs

Results
-------

Every figure comes from the schematic and was printed by a run on 2026-12-23 15:04 UTC (one sample, no mismatch). A run that failed or has no deck is listed with the reason.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Bench
     - Corner
     - Outcome
     - Figures
     - Time (s)
   * - clockgen
     - ss_cold_bcs
     - ran
     - nonoverlap_ns = 3.898, lag_ns = 0.911, edge_ns = 0.3614, lat_rise_ns = 0.245, lat_fall_ns = 0.289, power_uw = 0.9699
     - 40
   * - clockgen
     - ff_hot_wcs
     - ran
     - nonoverlap_ns = 2.726, lag_ns = 0.594, edge_ns = 0.2965, lat_rise_ns = 0.182, lat_fall_ns = 0.208, power_uw = 1.421
     - 32
   * - dac_driver
     - ss_cold_bcs
     - ran
     - edge_ns = 0.4525
     - 68
   * - dac_driver
     - ff_hot_wcs
     - ran
     - edge_ns = 0.423
     - 70
   * - comparator_decision
     - ss_cold_bcs
     - failed
     - the deck printed no figure
     - 145
   * - comparator_decision
     - ff_hot_wcs
     - ran
     - decision_margin_ns = 2.61, decision_ns = 0.81, lat_to_p2_ns = 3.423, nominal_offset_mv = 8.281, power_uw = 0.0675
     - 104
   * - quantizer_offset
     - ss_cold_bcs
     - ran
     - err1_mv = -18.25, err2_mv = -12.75, err3_mv = -6.75, err4_mv = 1.75, err5_mv = 6.75, err6_mv = 12.75, err7_mv = 18.25, max_err_mv = 18.25
     - 96
   * - quantizer_offset
     - ff_hot_wcs
     - ran
     - err1_mv = 6.75, err2_mv = 4.75, err3_mv = 1.75, err4_mv = -0.25, err5_mv = -3.75, err6_mv = -6.25, err7_mv = -8.25, max_err_mv = 8.25
     - 79
   * - ota1_ac
     - ss_cold_bcs
     - ran
     - gain_db = 79.08, pm_deg = 83.69, cm_pm_deg = 84.1, pm_integrate_deg = 88.39, pm_sample_deg = 83.69, cm_pm_integrate_deg = 85.77, cm_pm_sample_deg = 84.1, ugf_integrate_mhz = 4.763, ugf_sample_mhz = 8.866, cm_ugf_integrate_mhz = 1.854, cm_ugf_sample_mhz = 3.166, gain_sample_db = 79.08, cmc_op_v = 0.3059, cmc_op_sample_v = 0.3059, cmc_tran_v = 0.3059, outcm_tran_v = 0.5103, vbcm_v = 0.3368, ota_power_uw = 20.07, bias_power_uw = 9.096
     - 59
   * - ota1_ac
     - ff_hot_wcs
     - ran
     - gain_db = 77.5, pm_deg = 83.78, cm_pm_deg = 85.09, pm_integrate_deg = 88.85, pm_sample_deg = 83.78, cm_pm_integrate_deg = 86.54, cm_pm_sample_deg = 85.09, ugf_integrate_mhz = 3.28, ugf_sample_mhz = 6.35, cm_ugf_integrate_mhz = 1.305, cm_ugf_sample_mhz = 2.268, gain_sample_db = 77.49, cmc_op_v = 0.1898, cmc_op_sample_v = 0.1898, cmc_tran_v = 0.1898, outcm_tran_v = 0.5089, vbcm_v = 0.2219, ota_power_uw = 22.27, bias_power_uw = 8.344
     - 45
   * - ota2_ac
     - ss_cold_bcs
     - ran
     - gain_db = 79.08, pm_deg = 86.34, cm_pm_deg = 76.21, pm_integrate_deg = 88.08, pm_sample_deg = 86.34, cm_pm_integrate_deg = 76.21, cm_pm_sample_deg = 78.44, ugf_integrate_mhz = 4.893, ugf_sample_mhz = 5.758, cm_ugf_integrate_mhz = 5.958, cm_ugf_sample_mhz = 4.942, gain_sample_db = 79.08, cmc_op_v = 0.3059, cmc_op_sample_v = 0.3059, cmc_tran_v = 0.3058, outcm_tran_v = 0.5106, vbcm_v = 0.3368, ota_power_uw = 20.03, bias_power_uw = 9.097
     - 124
   * - ota2_ac
     - ff_hot_wcs
     - ran
     - gain_db = 77.49, pm_deg = 85.88, cm_pm_deg = 78.08, pm_integrate_deg = 87.49, pm_sample_deg = 85.88, cm_pm_integrate_deg = 78.08, cm_pm_sample_deg = 80.25, ugf_integrate_mhz = 3.577, ugf_sample_mhz = 4.418, cm_ugf_integrate_mhz = 4.275, cm_ugf_sample_mhz = 3.525, gain_sample_db = 77.48, cmc_op_v = 0.1898, cmc_op_sample_v = 0.1898, cmc_tran_v = 0.1899, outcm_tran_v = 0.5098, vbcm_v = 0.2219, ota_power_uw = 22.25, bias_power_uw = 8.345
     - 98
   * - ota1_noise
     - ss_cold_bcs
     - ran
     - thermal_uv = 19.19, flicker_uv = 10.49, thermal_density_nv = 28.28, noise_bandwidth_mhz = 11.79, ota_share = 0.5283, outcm_v = 0.537, rppd_ktc_ratio = 1.006
     - 4
   * - ota1_noise
     - ff_hot_wcs
     - ran
     - thermal_uv = 20.95, flicker_uv = 12.19, thermal_density_nv = 38.85, noise_bandwidth_mhz = 7.445, ota_share = 0.4427, outcm_v = 0.536, rppd_ktc_ratio = 1.006
     - 3
   * - int1_settle
     - ss_cold_bcs
     - ran
     - v1_step_v = 0.3999, t_settle_us = 0.4632
     - 31
   * - int1_settle
     - ff_hot_wcs
     - ran
     - v1_step_v = 0.3992, t_settle_us = 0.6012
     - 28
   * - switch_ron
     - ss_cold_bcs
     - ran
     - ron_c_ns = 2.396, worst_level_v = 0.65
     - 4
   * - switch_ron
     - ff_hot_wcs
     - ran
     - ron_c_ns = 1.256, worst_level_v = 0.8
     - 4

Rows
----

signoff judges the project's rows on each bench at the crossing as it does at the sign-off corners. Rows that draw mismatch samples (quantizer_offset) are not judged here, because every bench runs once, without mismatch. A row that missed here must be mended or listed among the open items.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Corner
     - Verdict
     - Value
   * - clock_nonoverlap
     - ss_cold_bcs
     - met on the schematic
     - 3.898 ns (at least 1)
   * - clock_lag
     - ss_cold_bcs
     - met on the schematic
     - 0.911 ns (at least 0.2)
   * - clock_edge
     - ss_cold_bcs
     - met on the schematic
     - 0.3613923 ns (at most 2)
   * - clock_nonoverlap
     - ff_hot_wcs
     - met on the schematic
     - 2.726 ns (at least 1)
   * - clock_lag
     - ff_hot_wcs
     - met on the schematic
     - 0.594 ns (at least 0.2)
   * - clock_edge
     - ff_hot_wcs
     - met on the schematic
     - 0.2964626 ns (at most 2)
   * - dac_edge
     - ss_cold_bcs
     - met on the schematic
     - 0.4524669 ns (at most 2)
   * - dac_edge
     - ff_hot_wcs
     - met on the schematic
     - 0.4230442 ns (at most 2)
   * - comparator_decision
     - ss_cold_bcs
     - not measured
     - 1 of 1 runs gave no value: at ss_cold_bcs, no line 'decision_margin_ns = number' was printed (only: supply, tlat_up, tp2_up, tlat_down, tp2_down, trise, tfall, hold_p and 2 more); see build/crossings/comparator_decision.ss_cold_bcs/spec/comparator_decision/ss_cold_bcs/run.log
   * - comparator_decision
     - ff_hot_wcs
     - met on the schematic
     - 2.61 ns (at least 0)
   * - ota1_gain
     - ss_cold_bcs
     - met on the schematic
     - 79.0824 dB (at least 60)
   * - ota1_pm
     - ss_cold_bcs
     - met on the schematic
     - 83.6928 deg (at least 60)
   * - ota1_cm_pm
     - ss_cold_bcs
     - met on the schematic
     - 84.0967 deg (at least 45)
   * - ota1_gain
     - ff_hot_wcs
     - met on the schematic
     - 77.4957 dB (at least 60)
   * - ota1_pm
     - ff_hot_wcs
     - met on the schematic
     - 83.7779 deg (at least 60)
   * - ota1_cm_pm
     - ff_hot_wcs
     - met on the schematic
     - 85.0888 deg (at least 45)
   * - ota2_pm
     - ss_cold_bcs
     - met on the schematic
     - 86.3359 deg (at least 60)
   * - ota2_cm_pm
     - ss_cold_bcs
     - met on the schematic
     - 76.2055 deg (at least 45)
   * - ota2_pm
     - ff_hot_wcs
     - met on the schematic
     - 85.8806 deg (at least 60)
   * - ota2_cm_pm
     - ff_hot_wcs
     - met on the schematic
     - 78.0808 deg (at least 45)
   * - ota1_thermal_noise
     - ss_cold_bcs
     - missed on the schematic
     - 19.1897 uV (at most 12.6)
   * - ota1_flicker_noise
     - ss_cold_bcs
     - met on the schematic
     - 10.4858 uV (at most 14.1)
   * - ota1_thermal_noise
     - ff_hot_wcs
     - missed on the schematic
     - 20.9518 uV (at most 12.6)
   * - ota1_flicker_noise
     - ff_hot_wcs
     - met on the schematic
     - 12.1908 uV (at most 14.1)
   * - int1_settling
     - ss_cold_bcs
     - met on the schematic
     - 0.46317 us (at most 1.5)
   * - int1_settling
     - ff_hot_wcs
     - met on the schematic
     - 0.60122 us (at most 1.5)
   * - switch_ron_c
     - ss_cold_bcs
     - met on the schematic
     - 2.39588 ns (at most 5)
   * - switch_ron_c
     - ff_hot_wcs
     - met on the schematic
     - 1.25585 ns (at most 5)
