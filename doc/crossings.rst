Crossing runs
=============

The corners of the sign-off move process, supply, temperature and passives together. The specification's ranges also allow them to cross, so each block's shortest bench is run once more, outside CI, at the two crossings below. The passives are at the extreme opposite to the transistors, and both crossings take the low supply. You can repeat these runs with ``make crossings``, which takes about 7 minutes on two cores.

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

Every figure comes from the schematic, with the drawn ota, cmfb and sc1 extracted, and was printed by a run on 2026-12-24 01:15 UTC (one sample, no mismatch). A run that failed or has no deck is listed with the reason.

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
     - nonoverlap_ns = 3.935, lag_ns = 0.856, edge_ns = 0.3754, lat_rise_ns = 0.566, lat_fall_ns = 0.493, power_uw = 0.97
     - 52
   * - clockgen
     - ff_hot_wcs
     - ran
     - nonoverlap_ns = 2.752, lag_ns = 0.558, edge_ns = 0.2928, lat_rise_ns = 0.364, lat_fall_ns = 0.323, power_uw = 1.412
     - 44
   * - dac_driver
     - ss_cold_bcs
     - ran
     - edge_ns = 0.6134
     - 69
   * - dac_driver
     - ff_hot_wcs
     - ran
     - edge_ns = 0.5419
     - 60
   * - comparator_decision
     - ss_cold_bcs
     - ran
     - decision_margin_ns = 3.46, decision_ns = 1.22, lat_to_p2_ns = 4.68, nominal_offset_mv = 1.156, offset1_mv = 0.6562, offset2_mv = 1.156, offset3_mv = -0.6562, offset4_mv = 1.094, offset5_mv = 0.6562, offset6_mv = -1.156, offset7_mv = -0.6562, power_uw = 0.0233
     - 48
   * - comparator_decision
     - ff_hot_wcs
     - ran
     - decision_margin_ns = 2.46, decision_ns = 0.79, lat_to_p2_ns = 3.25, nominal_offset_mv = 1.344, offset1_mv = -0.1562, offset2_mv = -0.3438, offset3_mv = -0.6562, offset4_mv = -0.6562, offset5_mv = -1.031, offset6_mv = -1.281, offset7_mv = -1.344, power_uw = 0.04964
     - 41
   * - quantizer_offset
     - ss_cold_bcs
     - ran
     - err1_mv = 0.5, err2_mv = 1.5, err3_mv = -0.5, err4_mv = 1.5, err5_mv = 0.5, err6_mv = -1.5, err7_mv = -0.5, max_err_mv = 1.5
     - 28
   * - quantizer_offset
     - ff_hot_wcs
     - ran
     - err1_mv = -0.5, err2_mv = -0.5, err3_mv = -0.5, err4_mv = -0.5, err5_mv = -1.5, err6_mv = -1.5, err7_mv = -1.5, max_err_mv = 1.5
     - 24
   * - ota1_ac
     - ss_cold_bcs
     - ran
     - gain_db = 79.64, pm_deg = 86.28, cm_pm_deg = 83.07, pm_integrate_deg = 88.4, pm_sample_deg = 86.28, cm_pm_integrate_deg = 84.96, cm_pm_sample_deg = 83.07, ugf_integrate_mhz = 2.481, ugf_sample_mhz = 3.815, cm_ugf_integrate_mhz = 2.113, cm_ugf_sample_mhz = 3.278, gain_sample_db = 79.63, cmc_op_v = 0.3345, cmc_op_sample_v = 0.3345, cmc_tran_v = 0.3345, outcm_tran_v = 0.5375, vbcm_v = 0.3368, ota_power_uw = 29.46, bias_power_uw = 9.096
     - 66
   * - ota1_ac
     - ff_hot_wcs
     - ran
     - gain_db = 78.76, pm_deg = 86.72, cm_pm_deg = 85.15, pm_integrate_deg = 88.8, pm_sample_deg = 86.72, cm_pm_integrate_deg = 86.75, cm_pm_sample_deg = 85.15, ugf_integrate_mhz = 1.761, ugf_sample_mhz = 2.758, cm_ugf_integrate_mhz = 1.528, cm_ugf_sample_mhz = 2.447, gain_sample_db = 78.76, cmc_op_v = 0.2328, cmc_op_sample_v = 0.2328, cmc_tran_v = 0.2328, outcm_tran_v = 0.5516, vbcm_v = 0.2219, ota_power_uw = 32.69, bias_power_uw = 8.343
     - 43
   * - ota2_ac
     - ss_cold_bcs
     - ran
     - gain_db = 79.64, pm_deg = 88.85, cm_pm_deg = 72.34, pm_integrate_deg = 88.98, pm_sample_deg = 88.85, cm_pm_integrate_deg = 72.34, cm_pm_sample_deg = 80.91, ugf_integrate_mhz = 1.155, ugf_sample_mhz = 1.541, cm_ugf_integrate_mhz = 6.844, cm_ugf_sample_mhz = 4.79, gain_sample_db = 79.64, cmc_op_v = 0.3345, cmc_op_sample_v = 0.3345, cmc_tran_v = 0.3343, outcm_tran_v = 0.5371, vbcm_v = 0.3368, ota_power_uw = 29.37, bias_power_uw = 9.097
     - 123
   * - ota2_ac
     - ff_hot_wcs
     - ran
     - gain_db = 78.76, pm_deg = 88.94, cm_pm_deg = 76.27, pm_integrate_deg = 89.14, pm_sample_deg = 88.94, cm_pm_integrate_deg = 76.27, cm_pm_sample_deg = 81.99, ugf_integrate_mhz = 0.8612, ugf_sample_mhz = 1.204, cm_ugf_integrate_mhz = 5.075, cm_ugf_sample_mhz = 3.506, gain_sample_db = 78.76, cmc_op_v = 0.2328, cmc_op_sample_v = 0.2328, cmc_tran_v = 0.2326, outcm_tran_v = 0.5512, vbcm_v = 0.2219, ota_power_uw = 32.65, bias_power_uw = 8.345
     - 95
   * - ota1_noise
     - ss_cold_bcs
     - ran
     - outcm_v = 0.54, rppd_ktc_ratio = 1.006
     - 8
   * - ota1_noise
     - ff_hot_wcs
     - ran
     - outcm_v = 0.543, rppd_ktc_ratio = 1.006
     - 6
   * - int1_settle
     - ss_cold_bcs
     - ran
     - v1_step_v = 0.401, t_settle_us = 0.8065, settle_error = 4.074e-06
     - 40
   * - int1_settle
     - ff_hot_wcs
     - ran
     - v1_step_v = 0.4005, t_settle_us = 1.079, settle_error = 2.284e-07
     - 34
   * - switch_ron
     - ss_cold_bcs
     - ran
     - ron_c_ns = 2.669, worst_level_v = 0.65
     - 3
   * - switch_ron
     - ff_hot_wcs
     - ran
     - ron_c_ns = 1.28, worst_level_v = 0.8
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
     - 3.935 ns (at least 1)
   * - clock_lag
     - ss_cold_bcs
     - met on the schematic
     - 0.856 ns (at least 0.2)
   * - clock_edge
     - ss_cold_bcs
     - met on the schematic
     - 0.3753641 ns (at most 2)
   * - clock_nonoverlap
     - ff_hot_wcs
     - met on the schematic
     - 2.752 ns (at least 1)
   * - clock_lag
     - ff_hot_wcs
     - met on the schematic
     - 0.558 ns (at least 0.2)
   * - clock_edge
     - ff_hot_wcs
     - met on the schematic
     - 0.2927714 ns (at most 2)
   * - dac_edge
     - ss_cold_bcs
     - met on the schematic
     - 0.6134417 ns (at most 2)
   * - dac_edge
     - ff_hot_wcs
     - met on the schematic
     - 0.5419225 ns (at most 2)
   * - comparator_decision
     - ss_cold_bcs
     - met on the schematic
     - 3.46 ns (at least 0)
   * - comparator_decision
     - ff_hot_wcs
     - met on the schematic
     - 2.46 ns (at least 0)
   * - ota1_gain
     - ss_cold_bcs
     - met on the schematic
     - 79.635 dB (at least 60)
   * - ota1_pm
     - ss_cold_bcs
     - met on the schematic
     - 86.2821 deg (at least 60)
   * - ota1_cm_pm
     - ss_cold_bcs
     - met on the schematic
     - 83.0734 deg (at least 45)
   * - ota1_gain
     - ff_hot_wcs
     - met on the schematic
     - 78.7639 dB (at least 60)
   * - ota1_pm
     - ff_hot_wcs
     - met on the schematic
     - 86.7165 deg (at least 60)
   * - ota1_cm_pm
     - ff_hot_wcs
     - met on the schematic
     - 85.1477 deg (at least 45)
   * - ota2_pm
     - ss_cold_bcs
     - met on the schematic
     - 88.854 deg (at least 60)
   * - ota2_cm_pm
     - ss_cold_bcs
     - met on the schematic
     - 72.3423 deg (at least 45)
   * - ota2_pm
     - ff_hot_wcs
     - met on the schematic
     - 88.9436 deg (at least 60)
   * - ota2_cm_pm
     - ff_hot_wcs
     - met on the schematic
     - 76.2717 deg (at least 45)
   * - ota1_thermal_noise
     - ss_cold_bcs
     - met on the schematic
     - 9.664 uV (at most 12.6)
   * - ota1_flicker_noise
     - ss_cold_bcs
     - met on the schematic
     - 10.37 uV (at most 14.1)
   * - ota1_thermal_noise
     - ff_hot_wcs
     - met on the schematic
     - 10.56 uV (at most 12.6)
   * - ota1_flicker_noise
     - ff_hot_wcs
     - met on the schematic
     - 11.78 uV (at most 14.1)
   * - int1_settling
     - ss_cold_bcs
     - met on the schematic
     - 0.80654 us (at most 1.5)
   * - int1_settling
     - ff_hot_wcs
     - met on the schematic
     - 1.07906 us (at most 1.5)
   * - switch_ron_c
     - ss_cold_bcs
     - met on the schematic
     - 2.66947 ns (at most 5)
   * - switch_ron_c
     - ff_hot_wcs
     - met on the schematic
     - 1.28004 ns (at most 5)
