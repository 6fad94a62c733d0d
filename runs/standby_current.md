# standby_current.md written by scripts/record_run.sh on 2026-12-24
# commit: 1e5ecf1
# host: 8 cores
$ signoff sim -j 3 signoff/standby/zebret.toml standby
standby tt clock=0 mode=1: ivdd=-4.1058e-06, ivref=-1.2463e-06, iseq=7.3375e-10, ibias=5.5615e-07, iladder=1.7934e-10, ifooter=2.6953e-07, iheader=3.2757e-06, iarray=3.5225e-09, ivm=1.9835e-06, ibleed=1.9807e-06, vm_avg=1.0965, vsl_avg=0.30206, idd_ua=5.3521, ivdd_ua=4.1058, ivref_ua=1.2463, bias_mv=794.41, sequencer_ua=0.00073375, bias_ua=0.55615, ladder_vdd_ua=0.00017934, ladder_vref_ua=1.2463, footer_ota_ua=0.26953, header_ota_ua=1.2922, bleed_ua=1.9807, cells_ua=0.00277, periphery_ua=0.0035225
standby tt clock=1 mode=1: ivdd=-5.2923e-06, ivref=-1.2463e-06, iseq=1.0978e-06, ibias=5.562e-07, iladder=2.1303e-10, ifooter=2.6957e-07, iheader=3.2757e-06, iarray=6.9501e-08, ivm=1.9835e-06, ibleed=1.9807e-06, vm_avg=1.0965, vsl_avg=0.30206, idd_ua=6.5386, ivdd_ua=5.2923, ivref_ua=1.2463, bias_mv=794.41, sequencer_ua=1.0978, bias_ua=0.5562, ladder_vdd_ua=0.00021303, ladder_vref_ua=1.2463, footer_ota_ua=0.26957, header_ota_ua=1.2922, bleed_ua=1.9807, cells_ua=0.002777, periphery_ua=0.069501
standby tt_warm clock=0 mode=1: ivdd=-4.3735e-06, ivref=-1.2129e-06, iseq=9.5033e-10, ibias=6.1747e-07, iladder=1.1546e-09, ifooter=3.3878e-07, iheader=3.3924e-06, iarray=2.2689e-08, ivm=1.9222e-06, ibleed=1.9181e-06, vm_avg=1.0968, vsl_avg=0.30156, idd_ua=5.5864, ivdd_ua=4.3735, ivref_ua=1.2129, bias_mv=795.19, sequencer_ua=0.00095033, bias_ua=0.61747, ladder_vdd_ua=0.0011546, ladder_vref_ua=1.2129, footer_ota_ua=0.33878, header_ota_ua=1.4702, bleed_ua=1.9181, cells_ua=0.004179, periphery_ua=0.022689
standby tt_warm clock=1 mode=1: ivdd=-5.6517e-06, ivref=-1.2129e-06, iseq=1.2036e-06, ibias=6.1747e-07, iladder=1.1537e-09, ifooter=3.3878e-07, iheader=3.3924e-06, iarray=9.8691e-08, ivm=1.9222e-06, ibleed=1.9181e-06, vm_avg=1.0968, vsl_avg=0.30156, idd_ua=6.8646, ivdd_ua=5.6517, ivref_ua=1.2129, bias_mv=795.19, sequencer_ua=1.2036, bias_ua=0.61747, ladder_vdd_ua=0.0011537, ladder_vref_ua=1.2129, footer_ota_ua=0.33878, header_ota_ua=1.4702, bleed_ua=1.9181, cells_ua=0.004179, periphery_ua=0.098691
standby ff clock=0 mode=1: ivdd=-6.2894e-06, ivref=-1.3415e-06, iseq=4.6473e-08, ibias=8.0804e-07, iladder=3.2401e-08, ifooter=4.6509e-07, iheader=3.9315e-06, iarray=1.0059e-06, ivm=2.1416e-06, ibleed=2.1195e-06, vm_avg=1.0959, vsl_avg=0.3002, idd_ua=7.6308, ivdd_ua=6.2894, ivref_ua=1.3415, bias_mv=795.71, sequencer_ua=0.046473, bias_ua=0.80804, ladder_vdd_ua=0.032401, ladder_vref_ua=1.3415, footer_ota_ua=0.46509, header_ota_ua=1.7899, bleed_ua=2.1195, cells_ua=0.022066, periphery_ua=1.0059
standby ff clock=1 mode=1: ivdd=-8.0974e-06, ivref=-1.3415e-06, iseq=1.7262e-06, ibias=8.0807e-07, iladder=3.2426e-08, ifooter=4.6513e-07, iheader=3.9315e-06, iarray=1.1156e-06, ivm=2.1416e-06, ibleed=2.1195e-06, vm_avg=1.0959, vsl_avg=0.3002, idd_ua=9.4388, ivdd_ua=8.0974, ivref_ua=1.3415, bias_mv=795.71, sequencer_ua=1.7262, bias_ua=0.80807, ladder_vdd_ua=0.032426, ladder_vref_ua=1.3415, footer_ota_ua=0.46513, header_ota_ua=1.7899, bleed_ua=2.1195, cells_ua=0.022072, periphery_ua=1.1156
standby tt clock=0 mode=0: ivdd=-6.4903e-09, ivref=-1.2463e-06, iseq=5.9859e-10, ibias=3.0227e-11, iladder=1.8017e-10, ifooter=5.1581e-11, iheader=8.5391e-11, iarray=5.5437e-09, ivm=-2.3402e-12, ibleed=2.0374e-12, vm_avg=1.8, vsl_avg=1.356e-08, idd_ua=1.2527, ivdd_ua=0.0064903, ivref_ua=1.2463, bias_mv=1800, sequencer_ua=0.00059859, bias_ua=3.0227e-05, ladder_vdd_ua=0.00018017, ladder_vref_ua=1.2463, footer_ota_ua=5.1581e-05, header_ota_ua=8.7731e-05, bleed_ua=2.0374e-06, cells_ua=-4.3776e-06, periphery_ua=0.0055437
standby tt clock=1 mode=0: ivdd=-3.6523e-06, ivref=-1.2463e-06, iseq=1.1163e-06, ibias=5.9983e-11, iladder=2.0321e-10, ifooter=7.9446e-11, iheader=1.1377e-10, iarray=2.5194e-06, ivm=4.8274e-12, ibleed=2.0371e-12, vm_avg=1.8, vsl_avg=1.355e-08, idd_ua=4.8986, ivdd_ua=3.6523, ivref_ua=1.2463, bias_mv=1800, sequencer_ua=1.1163, bias_ua=5.9983e-05, ladder_vdd_ua=0.00020321, ladder_vref_ua=1.2463, footer_ota_ua=7.9446e-05, header_ota_ua=0.00010894, bleed_ua=2.0371e-06, cells_ua=2.7903e-06, periphery_ua=2.5194
standby tt_warm clock=0 mode=0: ivdd=-3.0824e-08, ivref=-1.2129e-06, iseq=8.5346e-10, ibias=8.1029e-11, iladder=1.1557e-09, ifooter=5.4271e-10, iheader=6.0097e-10, iarray=2.759e-08, ivm=-8.451e-13, ibleed=9.1196e-12, vm_avg=1.8, vsl_avg=5.5523e-08, idd_ua=1.2437, ivdd_ua=0.030824, ivref_ua=1.2129, bias_mv=1800, sequencer_ua=0.00085346, bias_ua=8.1029e-05, ladder_vdd_ua=0.0011557, ladder_vref_ua=1.2129, footer_ota_ua=0.00054271, header_ota_ua=0.00060181, bleed_ua=9.1196e-06, cells_ua=-9.9647e-06, periphery_ua=0.02759
standby tt_warm clock=1 mode=0: ivdd=-3.8482e-06, ivref=-1.2129e-06, iseq=1.1959e-06, ibias=8.9589e-11, iladder=1.1615e-09, ifooter=5.5145e-10, iheader=6.0993e-10, iarray=2.6457e-06, ivm=9.1766e-13, ibleed=9.1197e-12, vm_avg=1.8, vsl_avg=5.5522e-08, idd_ua=5.0611, ivdd_ua=3.8482, ivref_ua=1.2129, bias_mv=1800, sequencer_ua=1.1959, bias_ua=8.9589e-05, ladder_vdd_ua=0.0011615, ladder_vref_ua=1.2129, footer_ota_ua=0.00055145, header_ota_ua=0.00060901, bleed_ua=9.1197e-06, cells_ua=-8.2021e-06, periphery_ua=2.6457
standby ff clock=0 mode=0: ivdd=-1.1705e-06, ivref=-1.3414e-06, iseq=4.6803e-08, ibias=7.7966e-10, iladder=3.2402e-08, ifooter=1.5959e-08, iheader=1.6871e-08, iarray=1.0577e-06, ivm=2.4406e-11, ibleed=2.1925e-10, vm_avg=1.98, vsl_avg=8.3499e-07, idd_ua=2.5119, ivdd_ua=1.1705, ivref_ua=1.3414, bias_mv=1980, sequencer_ua=0.046803, bias_ua=0.00077966, ladder_vdd_ua=0.032402, ladder_vref_ua=1.3414, footer_ota_ua=0.015959, header_ota_ua=0.016846, bleed_ua=0.00021925, cells_ua=-0.00019485, periphery_ua=1.0577
standby ff clock=1 mode=0: ivdd=-6.1703e-06, ivref=-1.3414e-06, iseq=1.7458e-06, ibias=7.7412e-10, iladder=3.2398e-08, ifooter=1.5953e-08, iheader=1.6861e-08, iarray=4.3632e-06, ivm=1.7705e-11, ibleed=2.1928e-10, vm_avg=1.98, vsl_avg=8.353e-07, idd_ua=7.5117, ivdd_ua=6.1703, ivref_ua=1.3414, bias_mv=1980, sequencer_ua=1.7458, bias_ua=0.00077412, ladder_vdd_ua=0.032398, ladder_vref_ua=1.3414, footer_ota_ua=0.015953, header_ota_ua=0.016843, bleed_ua=0.00021928, cells_ua=-0.00020158, periphery_ua=4.3632
row standby_retention_bias, met on the schematic: 794.4099 mV (at least 700, at most 900) at tt clock=0 mode=1; 6 values from 794.41 to 795.71
row standby_full_bias, met on the schematic: 1799.998 mV (at least 1600) at tt_warm clock=1 mode=0; 6 values from 1800 to 1980
Not a sign-off. Schematic of sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__conb_1, sleep_sequencer, sky130_fd_sc_hd__lpflow_inputiso0p_1 and 7 more; runs in build/signoff/zebret.sim.standby/spec
# exit status 0, 2602 s wall
