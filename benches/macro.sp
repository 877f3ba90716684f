PALCAP macro bench
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies, ramped together
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vdd})
vvdrv vdrv 0 pwl(0 0 20n {vdd})
* reference for the control script
vref vref 0 {vdd}
rref vref 0 1meg

* clock, 50 MHz, high phase first
vclk clk_src 0 pulse(0 {vdd} 29.95n 100p 100p 9.9n 20n 96)
xdrv_clk clk_src clk vdrv 0 palcap_buf

* pin drivers
* every input passes a buf_2-sized driver on the bench's own supply
ven en_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 462n 0 462.1n {vdd} 1902n {vdd} 1902.1n 0)
xdrv_en en_src en vdrv 0 palcap_buf
vwe we_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 462n 0 462.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_we we_src we vdrv 0 palcap_buf
va0 a0_src 0 pwl(0 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 802n 0 802.1n {vdd} 822n {vdd} 822.1n 0 842n 0 842.1n {vdd} 862n {vdd} 862.1n 0 882n 0 882.1n {vdd} 902n {vdd} 902.1n 0 922n 0 922.1n {vdd} 942n {vdd} 942.1n 0 962n 0 962.1n {vdd} 982n {vdd} 982.1n 0 1002n 0 1002.1n {vdd} 1022n {vdd} 1022.1n 0 1042n 0 1042.1n {vdd} 1062n {vdd} 1062.1n 0 1082n 0 1082.1n {vdd} 1102n {vdd} 1102.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1442n {vdd} 1442.1n 0 1462n 0 1462.1n {vdd} 1482n {vdd} 1482.1n 0 1502n 0 1502.1n {vdd} 1522n {vdd} 1522.1n 0 1542n 0 1542.1n {vdd} 1562n {vdd} 1562.1n 0 1582n 0 1582.1n {vdd} 1602n {vdd} 1602.1n 0 1622n 0 1622.1n {vdd} 1642n {vdd} 1642.1n 0 1662n 0 1662.1n {vdd} 1682n {vdd} 1682.1n 0 1702n 0 1702.1n {vdd} 1722n {vdd} 1722.1n 0 1782n 0 1782.1n {vdd} 1822n {vdd} 1822.1n 0 1862n 0 1862.1n {vdd} 1902n {vdd} 1902.1n 0)
xdrv_a0 a0_src a0 vdrv 0 palcap_buf
va1 a1_src 0 pwl(0 0 502n 0 502.1n {vdd} 542n {vdd} 542.1n 0 582n 0 582.1n {vdd} 622n {vdd} 622.1n 0 662n 0 662.1n {vdd} 702n {vdd} 702.1n 0 742n 0 742.1n {vdd} 782n {vdd} 782.1n 0 822n 0 822.1n {vdd} 862n {vdd} 862.1n 0 902n 0 902.1n {vdd} 942n {vdd} 942.1n 0 982n 0 982.1n {vdd} 1022n {vdd} 1022.1n 0 1062n 0 1062.1n {vdd} 1102n {vdd} 1102.1n 0 1142n 0 1142.1n {vdd} 1182n {vdd} 1182.1n 0 1222n 0 1222.1n {vdd} 1262n {vdd} 1262.1n 0 1302n 0 1302.1n {vdd} 1342n {vdd} 1342.1n 0 1382n 0 1382.1n {vdd} 1422n {vdd} 1422.1n 0 1462n 0 1462.1n {vdd} 1502n {vdd} 1502.1n 0 1542n 0 1542.1n {vdd} 1582n {vdd} 1582.1n 0 1622n 0 1622.1n {vdd} 1662n {vdd} 1662.1n 0 1702n 0 1702.1n {vdd} 1742n {vdd} 1742.1n 0 1782n 0 1782.1n {vdd} 1822n {vdd} 1822.1n 0 1862n 0 1862.1n {vdd} 1902n {vdd} 1902.1n 0)
xdrv_a1 a1_src a1 vdrv 0 palcap_buf
va2 a2_src 0 pwl(0 0 542n 0 542.1n {vdd} 622n {vdd} 622.1n 0 702n 0 702.1n {vdd} 782n {vdd} 782.1n 0 862n 0 862.1n {vdd} 942n {vdd} 942.1n 0 1022n 0 1022.1n {vdd} 1102n {vdd} 1102.1n 0 1182n 0 1182.1n {vdd} 1262n {vdd} 1262.1n 0 1342n 0 1342.1n {vdd} 1422n {vdd} 1422.1n 0 1502n 0 1502.1n {vdd} 1582n {vdd} 1582.1n 0 1662n 0 1662.1n {vdd} 1822n {vdd} 1822.1n 0)
xdrv_a2 a2_src a2 vdrv 0 palcap_buf
va3 a3_src 0 pwl(0 0 622n 0 622.1n {vdd} 782n {vdd} 782.1n 0 942n 0 942.1n {vdd} 1102n {vdd} 1102.1n 0 1262n 0 1262.1n {vdd} 1422n {vdd} 1422.1n 0 1582n 0 1582.1n {vdd} 1742n {vdd} 1742.1n 0 1822n 0 1822.1n {vdd} 1902n {vdd} 1902.1n 0)
xdrv_a3 a3_src a3 vdrv 0 palcap_buf
vd0 d0_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d0 d0_src d0 vdrv 0 palcap_buf
vd1 d1_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d1 d1_src d1 vdrv 0 palcap_buf
vd2 d2_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d2 d2_src d2 vdrv 0 palcap_buf
vd3 d3_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d3 d3_src d3 vdrv 0 palcap_buf
vd4 d4_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d4 d4_src d4 vdrv 0 palcap_buf
vd5 d5_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d5 d5_src d5 vdrv 0 palcap_buf
vd6 d6_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d6 d6_src d6 vdrv 0 palcap_buf
vd7 d7_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d7 d7_src d7 vdrv 0 palcap_buf
vd8 d8_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d8 d8_src d8 vdrv 0 palcap_buf
vd9 d9_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d9 d9_src d9 vdrv 0 palcap_buf
vd10 d10_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d10 d10_src d10 vdrv 0 palcap_buf
vd11 d11_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d11 d11_src d11 vdrv 0 palcap_buf
vd12 d12_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d12 d12_src d12 vdrv 0 palcap_buf
vd13 d13_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d13 d13_src d13 vdrv 0 palcap_buf
vd14 d14_src 0 pwl(0 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd} 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd} 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd} 682n {vdd} 682.1n 0 702n 0 702.1n {vdd} 722n {vdd} 722.1n 0 742n 0 742.1n {vdd} 762n {vdd} 762.1n 0 1122n 0 1122.1n {vdd} 1142n {vdd} 1142.1n 0 1162n 0 1162.1n {vdd} 1182n {vdd} 1182.1n 0 1202n 0 1202.1n {vdd} 1222n {vdd} 1222.1n 0 1242n 0 1242.1n {vdd} 1262n {vdd} 1262.1n 0 1282n 0 1282.1n {vdd} 1302n {vdd} 1302.1n 0 1322n 0 1322.1n {vdd} 1342n {vdd} 1342.1n 0 1362n 0 1362.1n {vdd} 1382n {vdd} 1382.1n 0 1402n 0 1402.1n {vdd} 1422n {vdd} 1422.1n 0 1742n 0 1742.1n {vdd} 1762n {vdd} 1762.1n 0 1822n 0 1822.1n {vdd} 1842n {vdd} 1842.1n 0)
xdrv_d14 d14_src d14 vdrv 0 palcap_buf
vd15 d15_src 0 pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 522n 0 522.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd} 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd} 662.1n 0 682n 0 682.1n {vdd} 702n {vdd} 702.1n 0 722n 0 722.1n {vdd} 742n {vdd} 742.1n 0 762n 0 762.1n {vdd} 782n {vdd} 782.1n 0 1102n 0 1102.1n {vdd} 1122n {vdd} 1122.1n 0 1142n 0 1142.1n {vdd} 1162n {vdd} 1162.1n 0 1182n 0 1182.1n {vdd} 1202n {vdd} 1202.1n 0 1222n 0 1222.1n {vdd} 1242n {vdd} 1242.1n 0 1262n 0 1262.1n {vdd} 1282n {vdd} 1282.1n 0 1302n 0 1302.1n {vdd} 1322n {vdd} 1322.1n 0 1342n 0 1342.1n {vdd} 1362n {vdd} 1362.1n 0 1382n 0 1382.1n {vdd} 1402n {vdd} 1402.1n 0 1782n 0 1782.1n {vdd} 1802n {vdd} 1802.1n 0 1862n 0 1862.1n {vdd} 1882n {vdd} 1882.1n 0)
xdrv_d15 d15_src d15 vdrv 0 palcap_buf

* macro
.include ../cells/palcap_core.spice
.include ../cells/palcap_array.spice
.include ../cells/palcap_replica.spice
xcore clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 code3 cal ok vdd 0 palcap_core
* output loads
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* calibration logic through d_cosim
.include palcap_logic.inc
vrst rst_src 0 pwl(0 0 65n 0 65.1n {vdd})
xdrv_rst rst_src rst_n vdrv 0 palcap_buf
xlogic clk rst_n ok code0 code1 code2 code3 cal ready fail vddl 0 palcap_logic

* supply power over the alternating cycles, logic and drivers excluded
* measured in the control block, because ngspice re-evaluates a netlist .meas param after it and prints it as failed

.options klu

.control
save v(clk) v(ready) v(fail) v(code0) v(code1) v(code2) v(code3) v(vref) i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
* a 500 ps ceiling on the step, because the default ceiling of one print step makes the run ten times longer
tran 100p 1930n 0 500p
let vh = v(vref)[0] / 2
let errors = 0

* lock at the end of the calibration window
meas tran ready_v find v(ready) at=468n
meas tran fail_v find v(fail) at=468n
meas tran code0_v find v(code0) at=468n
meas tran code1_v find v(code1) at=468n
meas tran code2_v find v(code2) at=468n
meas tran code3_v find v(code3) at=468n
let code = (code0_v gt vh) + 2 * (code1_v gt vh) + 4 * (code2_v gt vh) + 8 * (code3_v gt vh)
let locked = (ready_v gt vh) * (fail_v lt vh)
if locked lt 0.5
  let errors = errors + 256
end
meas tran ready_t when v(ready)=$&vh rise=1
let cal_cycles = floor((ready_t - 60e-9) / 20e-9 + 0.5)
* the logic locks code p + 1 after p + 3 falling edges from release
if cal_cycles ne code + 2
  let errors = errors + 256
end

* wordlines: exactly the addressed one rises in every access
* wl_expect holds the addressed row of each cycle, 16 for none, and 17 where only row 0 may rise.
* compose reads a value list with negative numbers as subtractions, so the codes stay positive.
compose wl_expect values 16 0 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 17 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 1 0 3 2 5 4 7 6 9 8 11 10 13 12 15 14 4 4 7 7 8 8 11 11 16
let cycle = 0
while cycle lt 95
  let t = 35e-9 + cycle * 20e-9
  let want = wl_expect[cycle]
  let row = 0
  foreach line xcore.wl0 xcore.wl1 xcore.wl2 xcore.wl3 xcore.wl4 xcore.wl5 xcore.wl6 xcore.wl7 xcore.wl8 xcore.wl9 xcore.wl10 xcore.wl11 xcore.wl12 xcore.wl13 xcore.wl14 xcore.wl15
    meas tran wl_level find v($line) at=$&t
    if row eq want
      if wl_level lt vh
        let errors = errors + 1
      end
    else
      if wl_level gt vh
        if want ne 17 or row ne 0
          let errors = errors + 1
        end
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* reads: value at the end of the cycle, and time of every bit's flip
compose read_cycle values 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 87 89 91 93
compose q_expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let access = 0
let reads_timed = 0
let read = 0
while read lt 36
  let t = 30e-9 + read_cycle[read] * 20e-9
  let t_clk = t - 2e-9
  let t_end = t + 18e-9
  meas tran clk_t when v(clk)=$&vh rise=1 td=$&t_clk
  let flipped = 0
  let bit = 0
  foreach output q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    let want = q_expect[16 * read + bit]
    meas tran q_level find v($output) at=$&t_end
    if (q_level gt vh) ne want
      let errors = errors + 1
    end
    let q_t = 1
    meas tran q_t when v($output)=$&vh cross=1 td=$&t
    if q_t - clk_t lt 10e-9
      let flipped = flipped + 1
      if q_t - clk_t gt access
        let access = q_t - clk_t
      end
    end
    let bit = bit + 1
  end
  if flipped eq 16
    let reads_timed = reads_timed + 1
  end
  let read = read + 1
end

let access_ns = access * 1e9
echo code = $&code
echo cal_cycles = $&cal_cycles
echo reads_planned = 36
echo reads_timed = $&reads_timed
echo access_ns = $&access_ns
echo errors = $&errors

* supply power over the alternating cycles
meas tran vdd_current avg i(vvdd) from=1750n to=1910n
let power_uw = -vdd_current * v(vref)[0] * 1e6
echo power_uw = $&power_uw
.endc
.end
