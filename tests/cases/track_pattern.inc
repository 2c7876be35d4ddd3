* made by: python3 benches/patterns.py track --output tests/cases/track_pattern.inc
* needs .param cdac_t0 (start of the first conversion), dvdd and vdd from the deck, instance:
* xcdac vrefp vrefn cdac_vinp cdac_vinn cdac_samp cdac_d1p cdac_d2p cdac_d3p cdac_d4p cdac_d5p cdac_d6p cdac_d7p cdac_d8p cdac_d9p cdac_d1n cdac_d2n cdac_d3n cdac_d4n cdac_d5n cdac_d6n cdac_d7n cdac_d8n cdac_d9n mira_cdac
* codes 510 511 512 513 510 511 512 513 510 511 512 513 510 511 512 513 510 511 512 513
* switching charge in units 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2 298.2

vcdac_samp cdac_samp_s 0 pwl(0.0000n {vdd} 22.7769n {vdd} 22.8769n 0 102.0000n 0 102.1000n {vdd} 122.7769n {vdd} 122.8769n 0 202.0000n 0 202.1000n {vdd} 222.7769n {vdd} 222.8769n 0 302.0000n 0 302.1000n {vdd} 322.7769n {vdd} 322.8769n 0 402.0000n 0 402.1000n {vdd} 422.7769n {vdd} 422.8769n 0 502.0000n 0 502.1000n {vdd} 522.7769n {vdd} 522.8769n 0 602.0000n 0 602.1000n {vdd} 622.7769n {vdd} 622.8769n 0 702.0000n 0 702.1000n {vdd} 722.7769n {vdd} 722.8769n 0 802.0000n 0 802.1000n {vdd} 822.7769n {vdd} 822.8769n 0 902.0000n 0 902.1000n {vdd} 922.7769n {vdd} 922.8769n 0 1002.0000n 0 1002.1000n {vdd} 1022.7769n {vdd} 1022.8769n 0 1102.0000n 0 1102.1000n {vdd} 1122.7769n {vdd} 1122.8769n 0 1202.0000n 0 1202.1000n {vdd} 1222.7769n {vdd} 1222.8769n 0 1302.0000n 0 1302.1000n {vdd} 1322.7769n {vdd} 1322.8769n 0 1402.0000n 0 1402.1000n {vdd} 1422.7769n {vdd} 1422.8769n 0 1502.0000n 0 1502.1000n {vdd} 1522.7769n {vdd} 1522.8769n 0 1602.0000n 0 1602.1000n {vdd} 1622.7769n {vdd} 1622.8769n 0 1702.0000n 0 1702.1000n {vdd} 1722.7769n {vdd} 1722.8769n 0 1802.0000n 0 1802.1000n {vdd} 1822.7769n {vdd} 1822.8769n 0 1902.0000n 0 1902.1000n {vdd} 1922.7769n {vdd} 1922.8769n 0 2002.0000n 0 2002.1000n {vdd}) td={cdac_t0}
xrcdac_samp cdac_samp_s cdac_samp 0 rppd w=0.5u l=1.8u

vcdac_inp cdac_vinp_s 0 pwl(0.0000n 0.498544 60.0000n 0.498544 61.0000n 0.499515 160.0000n 0.499515 161.0000n 0.500485 260.0000n 0.500485 261.0000n 0.501456 360.0000n 0.501456 361.0000n 0.498544 460.0000n 0.498544 461.0000n 0.499515 560.0000n 0.499515 561.0000n 0.500485 660.0000n 0.500485 661.0000n 0.501456 760.0000n 0.501456 761.0000n 0.498544 860.0000n 0.498544 861.0000n 0.499515 960.0000n 0.499515 961.0000n 0.500485 1060.0000n 0.500485 1061.0000n 0.501456 1160.0000n 0.501456 1161.0000n 0.498544 1260.0000n 0.498544 1261.0000n 0.499515 1360.0000n 0.499515 1361.0000n 0.500485 1460.0000n 0.500485 1461.0000n 0.501456 1560.0000n 0.501456 1561.0000n 0.498544 1660.0000n 0.498544 1661.0000n 0.499515 1760.0000n 0.499515 1761.0000n 0.500485 1860.0000n 0.500485 1861.0000n 0.501456) td={cdac_t0}
xrcdac_inp cdac_vinp_s cdac_vinp 0 rppd w=1u l=1.8u
vcdac_inn cdac_vinn_s 0 pwl(0.0000n 0.501456 60.0000n 0.501456 61.0000n 0.500485 160.0000n 0.500485 161.0000n 0.499515 260.0000n 0.499515 261.0000n 0.498544 360.0000n 0.498544 361.0000n 0.501456 460.0000n 0.501456 461.0000n 0.500485 560.0000n 0.500485 561.0000n 0.499515 660.0000n 0.499515 661.0000n 0.498544 760.0000n 0.498544 761.0000n 0.501456 860.0000n 0.501456 861.0000n 0.500485 960.0000n 0.500485 961.0000n 0.499515 1060.0000n 0.499515 1061.0000n 0.498544 1160.0000n 0.498544 1161.0000n 0.501456 1260.0000n 0.501456 1261.0000n 0.500485 1360.0000n 0.500485 1361.0000n 0.499515 1460.0000n 0.499515 1461.0000n 0.498544 1560.0000n 0.498544 1561.0000n 0.501456 1660.0000n 0.501456 1661.0000n 0.500485 1760.0000n 0.500485 1761.0000n 0.499515 1860.0000n 0.499515 1861.0000n 0.498544) td={cdac_t0}
xrcdac_inn cdac_vinn_s cdac_vinn 0 rppd w=1u l=1.8u

vcdac_d1p cdac_d1p_s 0 pwl(0.0000n 0 230.7692n 0 230.8692n {dvdd} 300.5000n {dvdd} 300.6000n 0 330.7692n 0 330.8692n {dvdd} 400.5000n {dvdd} 400.6000n 0 630.7692n 0 630.8692n {dvdd} 700.5000n {dvdd} 700.6000n 0 730.7692n 0 730.8692n {dvdd} 800.5000n {dvdd} 800.6000n 0 1030.7692n 0 1030.8692n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1130.7692n 0 1130.8692n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1430.7692n 0 1430.8692n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1530.7692n 0 1530.8692n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1830.7692n 0 1830.8692n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1930.7692n 0 1930.8692n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d1p cdac_d1p_s cdac_d1p 0 rppd w=0.5u l=1.8u
vcdac_d2p cdac_d2p_s 0 pwl(0.0000n 0 38.4615n 0 38.5615n {dvdd} 100.5000n {dvdd} 100.6000n 0 138.4615n 0 138.5615n {dvdd} 200.5000n {dvdd} 200.6000n 0 438.4615n 0 438.5615n {dvdd} 500.5000n {dvdd} 500.6000n 0 538.4615n 0 538.5615n {dvdd} 600.5000n {dvdd} 600.6000n 0 838.4615n 0 838.5615n {dvdd} 900.5000n {dvdd} 900.6000n 0 938.4615n 0 938.5615n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1238.4615n 0 1238.5615n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1338.4615n 0 1338.5615n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1638.4615n 0 1638.5615n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1738.4615n 0 1738.5615n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d2p cdac_d2p_s cdac_d2p 0 rppd w=0.5u l=1.8u
vcdac_d3p cdac_d3p_s 0 pwl(0.0000n 0 46.1538n 0 46.2538n {dvdd} 100.5000n {dvdd} 100.6000n 0 146.1538n 0 146.2538n {dvdd} 200.5000n {dvdd} 200.6000n 0 446.1538n 0 446.2538n {dvdd} 500.5000n {dvdd} 500.6000n 0 546.1538n 0 546.2538n {dvdd} 600.5000n {dvdd} 600.6000n 0 846.1538n 0 846.2538n {dvdd} 900.5000n {dvdd} 900.6000n 0 946.1538n 0 946.2538n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1246.1538n 0 1246.2538n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1346.1538n 0 1346.2538n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1646.1538n 0 1646.2538n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1746.1538n 0 1746.2538n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d3p cdac_d3p_s cdac_d3p 0 rppd w=0.5u l=1.8u
vcdac_d4p cdac_d4p_s 0 pwl(0.0000n 0 53.8462n 0 53.9462n {dvdd} 100.5000n {dvdd} 100.6000n 0 153.8462n 0 153.9462n {dvdd} 200.5000n {dvdd} 200.6000n 0 453.8462n 0 453.9462n {dvdd} 500.5000n {dvdd} 500.6000n 0 553.8462n 0 553.9462n {dvdd} 600.5000n {dvdd} 600.6000n 0 853.8462n 0 853.9462n {dvdd} 900.5000n {dvdd} 900.6000n 0 953.8462n 0 953.9462n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1253.8462n 0 1253.9462n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1353.8462n 0 1353.9462n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1653.8462n 0 1653.9462n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1753.8462n 0 1753.9462n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d4p cdac_d4p_s cdac_d4p 0 rppd w=0.5u l=1.8u
vcdac_d5p cdac_d5p_s 0 pwl(0.0000n 0 61.5385n 0 61.6385n {dvdd} 100.5000n {dvdd} 100.6000n 0 161.5385n 0 161.6385n {dvdd} 200.5000n {dvdd} 200.6000n 0 461.5385n 0 461.6385n {dvdd} 500.5000n {dvdd} 500.6000n 0 561.5385n 0 561.6385n {dvdd} 600.5000n {dvdd} 600.6000n 0 861.5385n 0 861.6385n {dvdd} 900.5000n {dvdd} 900.6000n 0 961.5385n 0 961.6385n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1261.5385n 0 1261.6385n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1361.5385n 0 1361.6385n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1661.5385n 0 1661.6385n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1761.5385n 0 1761.6385n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d5p cdac_d5p_s cdac_d5p 0 rppd w=0.5u l=1.8u
vcdac_d6p cdac_d6p_s 0 pwl(0.0000n 0 69.2308n 0 69.3308n {dvdd} 100.5000n {dvdd} 100.6000n 0 169.2308n 0 169.3308n {dvdd} 200.5000n {dvdd} 200.6000n 0 469.2308n 0 469.3308n {dvdd} 500.5000n {dvdd} 500.6000n 0 569.2308n 0 569.3308n {dvdd} 600.5000n {dvdd} 600.6000n 0 869.2308n 0 869.3308n {dvdd} 900.5000n {dvdd} 900.6000n 0 969.2308n 0 969.3308n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1269.2308n 0 1269.3308n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1369.2308n 0 1369.3308n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1669.2308n 0 1669.3308n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1769.2308n 0 1769.3308n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d6p cdac_d6p_s cdac_d6p 0 rppd w=0.5u l=1.8u
vcdac_d7p cdac_d7p_s 0 pwl(0.0000n 0 76.9231n 0 77.0231n {dvdd} 100.5000n {dvdd} 100.6000n 0 176.9231n 0 177.0231n {dvdd} 200.5000n {dvdd} 200.6000n 0 476.9231n 0 477.0231n {dvdd} 500.5000n {dvdd} 500.6000n 0 576.9231n 0 577.0231n {dvdd} 600.5000n {dvdd} 600.6000n 0 876.9231n 0 877.0231n {dvdd} 900.5000n {dvdd} 900.6000n 0 976.9231n 0 977.0231n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1276.9231n 0 1277.0231n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1376.9231n 0 1377.0231n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1676.9231n 0 1677.0231n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1776.9231n 0 1777.0231n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d7p cdac_d7p_s cdac_d7p 0 rppd w=0.5u l=1.8u
vcdac_d8p cdac_d8p_s 0 pwl(0.0000n 0 84.6154n 0 84.7154n {dvdd} 100.5000n {dvdd} 100.6000n 0 184.6154n 0 184.7154n {dvdd} 200.5000n {dvdd} 200.6000n 0 484.6154n 0 484.7154n {dvdd} 500.5000n {dvdd} 500.6000n 0 584.6154n 0 584.7154n {dvdd} 600.5000n {dvdd} 600.6000n 0 884.6154n 0 884.7154n {dvdd} 900.5000n {dvdd} 900.6000n 0 984.6154n 0 984.7154n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1284.6154n 0 1284.7154n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1384.6154n 0 1384.7154n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1684.6154n 0 1684.7154n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1784.6154n 0 1784.7154n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d8p cdac_d8p_s cdac_d8p 0 rppd w=0.5u l=1.8u
vcdac_d9p cdac_d9p_s 0 pwl(0.0000n 0 92.3077n 0 92.4077n {dvdd} 100.5000n {dvdd} 100.6000n 0 192.3077n 0 192.4077n {dvdd} 200.5000n {dvdd} 200.6000n 0 492.3077n 0 492.4077n {dvdd} 500.5000n {dvdd} 500.6000n 0 592.3077n 0 592.4077n {dvdd} 600.5000n {dvdd} 600.6000n 0 892.3077n 0 892.4077n {dvdd} 900.5000n {dvdd} 900.6000n 0 992.3077n 0 992.4077n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1292.3077n 0 1292.4077n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1392.3077n 0 1392.4077n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1692.3077n 0 1692.4077n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1792.3077n 0 1792.4077n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d9p cdac_d9p_s cdac_d9p 0 rppd w=0.5u l=1.8u
vcdac_d1n cdac_d1n_s 0 pwl(0.0000n 0 30.7692n 0 30.8692n {dvdd} 100.5000n {dvdd} 100.6000n 0 130.7692n 0 130.8692n {dvdd} 200.5000n {dvdd} 200.6000n 0 430.7692n 0 430.8692n {dvdd} 500.5000n {dvdd} 500.6000n 0 530.7692n 0 530.8692n {dvdd} 600.5000n {dvdd} 600.6000n 0 830.7692n 0 830.8692n {dvdd} 900.5000n {dvdd} 900.6000n 0 930.7692n 0 930.8692n {dvdd} 1000.5000n {dvdd} 1000.6000n 0 1230.7692n 0 1230.8692n {dvdd} 1300.5000n {dvdd} 1300.6000n 0 1330.7692n 0 1330.8692n {dvdd} 1400.5000n {dvdd} 1400.6000n 0 1630.7692n 0 1630.8692n {dvdd} 1700.5000n {dvdd} 1700.6000n 0 1730.7692n 0 1730.8692n {dvdd} 1800.5000n {dvdd} 1800.6000n 0) td={cdac_t0}
xrcdac_d1n cdac_d1n_s cdac_d1n 0 rppd w=0.5u l=1.8u
vcdac_d2n cdac_d2n_s 0 pwl(0.0000n 0 238.4615n 0 238.5615n {dvdd} 300.5000n {dvdd} 300.6000n 0 338.4615n 0 338.5615n {dvdd} 400.5000n {dvdd} 400.6000n 0 638.4615n 0 638.5615n {dvdd} 700.5000n {dvdd} 700.6000n 0 738.4615n 0 738.5615n {dvdd} 800.5000n {dvdd} 800.6000n 0 1038.4615n 0 1038.5615n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1138.4615n 0 1138.5615n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1438.4615n 0 1438.5615n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1538.4615n 0 1538.5615n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1838.4615n 0 1838.5615n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1938.4615n 0 1938.5615n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d2n cdac_d2n_s cdac_d2n 0 rppd w=0.5u l=1.8u
vcdac_d3n cdac_d3n_s 0 pwl(0.0000n 0 246.1538n 0 246.2538n {dvdd} 300.5000n {dvdd} 300.6000n 0 346.1538n 0 346.2538n {dvdd} 400.5000n {dvdd} 400.6000n 0 646.1538n 0 646.2538n {dvdd} 700.5000n {dvdd} 700.6000n 0 746.1538n 0 746.2538n {dvdd} 800.5000n {dvdd} 800.6000n 0 1046.1538n 0 1046.2538n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1146.1538n 0 1146.2538n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1446.1538n 0 1446.2538n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1546.1538n 0 1546.2538n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1846.1538n 0 1846.2538n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1946.1538n 0 1946.2538n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d3n cdac_d3n_s cdac_d3n 0 rppd w=0.5u l=1.8u
vcdac_d4n cdac_d4n_s 0 pwl(0.0000n 0 253.8462n 0 253.9462n {dvdd} 300.5000n {dvdd} 300.6000n 0 353.8462n 0 353.9462n {dvdd} 400.5000n {dvdd} 400.6000n 0 653.8462n 0 653.9462n {dvdd} 700.5000n {dvdd} 700.6000n 0 753.8462n 0 753.9462n {dvdd} 800.5000n {dvdd} 800.6000n 0 1053.8462n 0 1053.9462n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1153.8462n 0 1153.9462n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1453.8462n 0 1453.9462n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1553.8462n 0 1553.9462n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1853.8462n 0 1853.9462n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1953.8462n 0 1953.9462n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d4n cdac_d4n_s cdac_d4n 0 rppd w=0.5u l=1.8u
vcdac_d5n cdac_d5n_s 0 pwl(0.0000n 0 261.5385n 0 261.6385n {dvdd} 300.5000n {dvdd} 300.6000n 0 361.5385n 0 361.6385n {dvdd} 400.5000n {dvdd} 400.6000n 0 661.5385n 0 661.6385n {dvdd} 700.5000n {dvdd} 700.6000n 0 761.5385n 0 761.6385n {dvdd} 800.5000n {dvdd} 800.6000n 0 1061.5385n 0 1061.6385n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1161.5385n 0 1161.6385n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1461.5385n 0 1461.6385n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1561.5385n 0 1561.6385n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1861.5385n 0 1861.6385n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1961.5385n 0 1961.6385n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d5n cdac_d5n_s cdac_d5n 0 rppd w=0.5u l=1.8u
vcdac_d6n cdac_d6n_s 0 pwl(0.0000n 0 269.2308n 0 269.3308n {dvdd} 300.5000n {dvdd} 300.6000n 0 369.2308n 0 369.3308n {dvdd} 400.5000n {dvdd} 400.6000n 0 669.2308n 0 669.3308n {dvdd} 700.5000n {dvdd} 700.6000n 0 769.2308n 0 769.3308n {dvdd} 800.5000n {dvdd} 800.6000n 0 1069.2308n 0 1069.3308n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1169.2308n 0 1169.3308n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1469.2308n 0 1469.3308n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1569.2308n 0 1569.3308n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1869.2308n 0 1869.3308n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1969.2308n 0 1969.3308n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d6n cdac_d6n_s cdac_d6n 0 rppd w=0.5u l=1.8u
vcdac_d7n cdac_d7n_s 0 pwl(0.0000n 0 276.9231n 0 277.0231n {dvdd} 300.5000n {dvdd} 300.6000n 0 376.9231n 0 377.0231n {dvdd} 400.5000n {dvdd} 400.6000n 0 676.9231n 0 677.0231n {dvdd} 700.5000n {dvdd} 700.6000n 0 776.9231n 0 777.0231n {dvdd} 800.5000n {dvdd} 800.6000n 0 1076.9231n 0 1077.0231n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1176.9231n 0 1177.0231n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1476.9231n 0 1477.0231n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1576.9231n 0 1577.0231n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1876.9231n 0 1877.0231n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1976.9231n 0 1977.0231n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d7n cdac_d7n_s cdac_d7n 0 rppd w=0.5u l=1.8u
vcdac_d8n cdac_d8n_s 0 pwl(0.0000n 0 284.6154n 0 284.7154n {dvdd} 300.5000n {dvdd} 300.6000n 0 384.6154n 0 384.7154n {dvdd} 400.5000n {dvdd} 400.6000n 0 684.6154n 0 684.7154n {dvdd} 700.5000n {dvdd} 700.6000n 0 784.6154n 0 784.7154n {dvdd} 800.5000n {dvdd} 800.6000n 0 1084.6154n 0 1084.7154n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1184.6154n 0 1184.7154n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1484.6154n 0 1484.7154n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1584.6154n 0 1584.7154n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1884.6154n 0 1884.7154n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1984.6154n 0 1984.7154n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d8n cdac_d8n_s cdac_d8n 0 rppd w=0.5u l=1.8u
vcdac_d9n cdac_d9n_s 0 pwl(0.0000n 0 292.3077n 0 292.4077n {dvdd} 300.5000n {dvdd} 300.6000n 0 392.3077n 0 392.4077n {dvdd} 400.5000n {dvdd} 400.6000n 0 692.3077n 0 692.4077n {dvdd} 700.5000n {dvdd} 700.6000n 0 792.3077n 0 792.4077n {dvdd} 800.5000n {dvdd} 800.6000n 0 1092.3077n 0 1092.4077n {dvdd} 1100.5000n {dvdd} 1100.6000n 0 1192.3077n 0 1192.4077n {dvdd} 1200.5000n {dvdd} 1200.6000n 0 1492.3077n 0 1492.4077n {dvdd} 1500.5000n {dvdd} 1500.6000n 0 1592.3077n 0 1592.4077n {dvdd} 1600.5000n {dvdd} 1600.6000n 0 1892.3077n 0 1892.4077n {dvdd} 1900.5000n {dvdd} 1900.6000n 0 1992.3077n 0 1992.4077n {dvdd} 2000.5000n {dvdd} 2000.6000n 0) td={cdac_t0}
xrcdac_d9n cdac_d9n_s cdac_d9n 0 rppd w=0.5u l=1.8u
