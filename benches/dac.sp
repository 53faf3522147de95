* nulling DAC transfer, all 256 codes on the real bias into the bridge model
.include bridge.inc
.option rshunt=1e13

* supplies ramp from zero in 50 us, so no operating point of the bias is solved at full supply
vdd_bias vdd_b 0 pwl(0 0 50u {vdd})
vdd_dac vdd_d 0 pwl(0 0 50u {vdd})
vddd vddd 0 pwl(0 0 50u {vddd})

* The vtick and vcode sources are written by tools/sheets/gen_dac_deck.py.
* breakpoints every 100 ns for the first 70 us hold the time step small while the supplies ramp.
* With 1 us steps some mismatch samples stop there with 'timestep too small' (see the design failure note on the DAC sweep).
vtick tick 0 pwl(0.0u 0 0.1u 1u 0.2u 0 0.3u 1u 0.4u 0 0.5u 1u 0.6u 0 0.7u 1u 0.8u 0 0.9u 1u
+ 1.0u 0 1.1u 1u 1.2u 0 1.3u 1u 1.4u 0 1.5u 1u 1.6u 0 1.7u 1u 1.8u 0 1.9u 1u
+ 2.0u 0 2.1u 1u 2.2u 0 2.3u 1u 2.4u 0 2.5u 1u 2.6u 0 2.7u 1u 2.8u 0 2.9u 1u
+ 3.0u 0 3.1u 1u 3.2u 0 3.3u 1u 3.4u 0 3.5u 1u 3.6u 0 3.7u 1u 3.8u 0 3.9u 1u
+ 4.0u 0 4.1u 1u 4.2u 0 4.3u 1u 4.4u 0 4.5u 1u 4.6u 0 4.7u 1u 4.8u 0 4.9u 1u
+ 5.0u 0 5.1u 1u 5.2u 0 5.3u 1u 5.4u 0 5.5u 1u 5.6u 0 5.7u 1u 5.8u 0 5.9u 1u
+ 6.0u 0 6.1u 1u 6.2u 0 6.3u 1u 6.4u 0 6.5u 1u 6.6u 0 6.7u 1u 6.8u 0 6.9u 1u
+ 7.0u 0 7.1u 1u 7.2u 0 7.3u 1u 7.4u 0 7.5u 1u 7.6u 0 7.7u 1u 7.8u 0 7.9u 1u
+ 8.0u 0 8.1u 1u 8.2u 0 8.3u 1u 8.4u 0 8.5u 1u 8.6u 0 8.7u 1u 8.8u 0 8.9u 1u
+ 9.0u 0 9.1u 1u 9.2u 0 9.3u 1u 9.4u 0 9.5u 1u 9.6u 0 9.7u 1u 9.8u 0 9.9u 1u
+ 10.0u 0 10.1u 1u 10.2u 0 10.3u 1u 10.4u 0 10.5u 1u 10.6u 0 10.7u 1u 10.8u 0 10.9u 1u
+ 11.0u 0 11.1u 1u 11.2u 0 11.3u 1u 11.4u 0 11.5u 1u 11.6u 0 11.7u 1u 11.8u 0 11.9u 1u
+ 12.0u 0 12.1u 1u 12.2u 0 12.3u 1u 12.4u 0 12.5u 1u 12.6u 0 12.7u 1u 12.8u 0 12.9u 1u
+ 13.0u 0 13.1u 1u 13.2u 0 13.3u 1u 13.4u 0 13.5u 1u 13.6u 0 13.7u 1u 13.8u 0 13.9u 1u
+ 14.0u 0 14.1u 1u 14.2u 0 14.3u 1u 14.4u 0 14.5u 1u 14.6u 0 14.7u 1u 14.8u 0 14.9u 1u
+ 15.0u 0 15.1u 1u 15.2u 0 15.3u 1u 15.4u 0 15.5u 1u 15.6u 0 15.7u 1u 15.8u 0 15.9u 1u
+ 16.0u 0 16.1u 1u 16.2u 0 16.3u 1u 16.4u 0 16.5u 1u 16.6u 0 16.7u 1u 16.8u 0 16.9u 1u
+ 17.0u 0 17.1u 1u 17.2u 0 17.3u 1u 17.4u 0 17.5u 1u 17.6u 0 17.7u 1u 17.8u 0 17.9u 1u
+ 18.0u 0 18.1u 1u 18.2u 0 18.3u 1u 18.4u 0 18.5u 1u 18.6u 0 18.7u 1u 18.8u 0 18.9u 1u
+ 19.0u 0 19.1u 1u 19.2u 0 19.3u 1u 19.4u 0 19.5u 1u 19.6u 0 19.7u 1u 19.8u 0 19.9u 1u
+ 20.0u 0 20.1u 1u 20.2u 0 20.3u 1u 20.4u 0 20.5u 1u 20.6u 0 20.7u 1u 20.8u 0 20.9u 1u
+ 21.0u 0 21.1u 1u 21.2u 0 21.3u 1u 21.4u 0 21.5u 1u 21.6u 0 21.7u 1u 21.8u 0 21.9u 1u
+ 22.0u 0 22.1u 1u 22.2u 0 22.3u 1u 22.4u 0 22.5u 1u 22.6u 0 22.7u 1u 22.8u 0 22.9u 1u
+ 23.0u 0 23.1u 1u 23.2u 0 23.3u 1u 23.4u 0 23.5u 1u 23.6u 0 23.7u 1u 23.8u 0 23.9u 1u
+ 24.0u 0 24.1u 1u 24.2u 0 24.3u 1u 24.4u 0 24.5u 1u 24.6u 0 24.7u 1u 24.8u 0 24.9u 1u
+ 25.0u 0 25.1u 1u 25.2u 0 25.3u 1u 25.4u 0 25.5u 1u 25.6u 0 25.7u 1u 25.8u 0 25.9u 1u
+ 26.0u 0 26.1u 1u 26.2u 0 26.3u 1u 26.4u 0 26.5u 1u 26.6u 0 26.7u 1u 26.8u 0 26.9u 1u
+ 27.0u 0 27.1u 1u 27.2u 0 27.3u 1u 27.4u 0 27.5u 1u 27.6u 0 27.7u 1u 27.8u 0 27.9u 1u
+ 28.0u 0 28.1u 1u 28.2u 0 28.3u 1u 28.4u 0 28.5u 1u 28.6u 0 28.7u 1u 28.8u 0 28.9u 1u
+ 29.0u 0 29.1u 1u 29.2u 0 29.3u 1u 29.4u 0 29.5u 1u 29.6u 0 29.7u 1u 29.8u 0 29.9u 1u
+ 30.0u 0 30.1u 1u 30.2u 0 30.3u 1u 30.4u 0 30.5u 1u 30.6u 0 30.7u 1u 30.8u 0 30.9u 1u
+ 31.0u 0 31.1u 1u 31.2u 0 31.3u 1u 31.4u 0 31.5u 1u 31.6u 0 31.7u 1u 31.8u 0 31.9u 1u
+ 32.0u 0 32.1u 1u 32.2u 0 32.3u 1u 32.4u 0 32.5u 1u 32.6u 0 32.7u 1u 32.8u 0 32.9u 1u
+ 33.0u 0 33.1u 1u 33.2u 0 33.3u 1u 33.4u 0 33.5u 1u 33.6u 0 33.7u 1u 33.8u 0 33.9u 1u
+ 34.0u 0 34.1u 1u 34.2u 0 34.3u 1u 34.4u 0 34.5u 1u 34.6u 0 34.7u 1u 34.8u 0 34.9u 1u
+ 35.0u 0 35.1u 1u 35.2u 0 35.3u 1u 35.4u 0 35.5u 1u 35.6u 0 35.7u 1u 35.8u 0 35.9u 1u
+ 36.0u 0 36.1u 1u 36.2u 0 36.3u 1u 36.4u 0 36.5u 1u 36.6u 0 36.7u 1u 36.8u 0 36.9u 1u
+ 37.0u 0 37.1u 1u 37.2u 0 37.3u 1u 37.4u 0 37.5u 1u 37.6u 0 37.7u 1u 37.8u 0 37.9u 1u
+ 38.0u 0 38.1u 1u 38.2u 0 38.3u 1u 38.4u 0 38.5u 1u 38.6u 0 38.7u 1u 38.8u 0 38.9u 1u
+ 39.0u 0 39.1u 1u 39.2u 0 39.3u 1u 39.4u 0 39.5u 1u 39.6u 0 39.7u 1u 39.8u 0 39.9u 1u
+ 40.0u 0 40.1u 1u 40.2u 0 40.3u 1u 40.4u 0 40.5u 1u 40.6u 0 40.7u 1u 40.8u 0 40.9u 1u
+ 41.0u 0 41.1u 1u 41.2u 0 41.3u 1u 41.4u 0 41.5u 1u 41.6u 0 41.7u 1u 41.8u 0 41.9u 1u
+ 42.0u 0 42.1u 1u 42.2u 0 42.3u 1u 42.4u 0 42.5u 1u 42.6u 0 42.7u 1u 42.8u 0 42.9u 1u
+ 43.0u 0 43.1u 1u 43.2u 0 43.3u 1u 43.4u 0 43.5u 1u 43.6u 0 43.7u 1u 43.8u 0 43.9u 1u
+ 44.0u 0 44.1u 1u 44.2u 0 44.3u 1u 44.4u 0 44.5u 1u 44.6u 0 44.7u 1u 44.8u 0 44.9u 1u
+ 45.0u 0 45.1u 1u 45.2u 0 45.3u 1u 45.4u 0 45.5u 1u 45.6u 0 45.7u 1u 45.8u 0 45.9u 1u
+ 46.0u 0 46.1u 1u 46.2u 0 46.3u 1u 46.4u 0 46.5u 1u 46.6u 0 46.7u 1u 46.8u 0 46.9u 1u
+ 47.0u 0 47.1u 1u 47.2u 0 47.3u 1u 47.4u 0 47.5u 1u 47.6u 0 47.7u 1u 47.8u 0 47.9u 1u
+ 48.0u 0 48.1u 1u 48.2u 0 48.3u 1u 48.4u 0 48.5u 1u 48.6u 0 48.7u 1u 48.8u 0 48.9u 1u
+ 49.0u 0 49.1u 1u 49.2u 0 49.3u 1u 49.4u 0 49.5u 1u 49.6u 0 49.7u 1u 49.8u 0 49.9u 1u
+ 50.0u 0 50.1u 1u 50.2u 0 50.3u 1u 50.4u 0 50.5u 1u 50.6u 0 50.7u 1u 50.8u 0 50.9u 1u
+ 51.0u 0 51.1u 1u 51.2u 0 51.3u 1u 51.4u 0 51.5u 1u 51.6u 0 51.7u 1u 51.8u 0 51.9u 1u
+ 52.0u 0 52.1u 1u 52.2u 0 52.3u 1u 52.4u 0 52.5u 1u 52.6u 0 52.7u 1u 52.8u 0 52.9u 1u
+ 53.0u 0 53.1u 1u 53.2u 0 53.3u 1u 53.4u 0 53.5u 1u 53.6u 0 53.7u 1u 53.8u 0 53.9u 1u
+ 54.0u 0 54.1u 1u 54.2u 0 54.3u 1u 54.4u 0 54.5u 1u 54.6u 0 54.7u 1u 54.8u 0 54.9u 1u
+ 55.0u 0 55.1u 1u 55.2u 0 55.3u 1u 55.4u 0 55.5u 1u 55.6u 0 55.7u 1u 55.8u 0 55.9u 1u
+ 56.0u 0 56.1u 1u 56.2u 0 56.3u 1u 56.4u 0 56.5u 1u 56.6u 0 56.7u 1u 56.8u 0 56.9u 1u
+ 57.0u 0 57.1u 1u 57.2u 0 57.3u 1u 57.4u 0 57.5u 1u 57.6u 0 57.7u 1u 57.8u 0 57.9u 1u
+ 58.0u 0 58.1u 1u 58.2u 0 58.3u 1u 58.4u 0 58.5u 1u 58.6u 0 58.7u 1u 58.8u 0 58.9u 1u
+ 59.0u 0 59.1u 1u 59.2u 0 59.3u 1u 59.4u 0 59.5u 1u 59.6u 0 59.7u 1u 59.8u 0 59.9u 1u
+ 60.0u 0 60.1u 1u 60.2u 0 60.3u 1u 60.4u 0 60.5u 1u 60.6u 0 60.7u 1u 60.8u 0 60.9u 1u
+ 61.0u 0 61.1u 1u 61.2u 0 61.3u 1u 61.4u 0 61.5u 1u 61.6u 0 61.7u 1u 61.8u 0 61.9u 1u
+ 62.0u 0 62.1u 1u 62.2u 0 62.3u 1u 62.4u 0 62.5u 1u 62.6u 0 62.7u 1u 62.8u 0 62.9u 1u
+ 63.0u 0 63.1u 1u 63.2u 0 63.3u 1u 63.4u 0 63.5u 1u 63.6u 0 63.7u 1u 63.8u 0 63.9u 1u
+ 64.0u 0 64.1u 1u 64.2u 0 64.3u 1u 64.4u 0 64.5u 1u 64.6u 0 64.7u 1u 64.8u 0 64.9u 1u
+ 65.0u 0 65.1u 1u 65.2u 0 65.3u 1u 65.4u 0 65.5u 1u 65.6u 0 65.7u 1u 65.8u 0 65.9u 1u
+ 66.0u 0 66.1u 1u 66.2u 0 66.3u 1u 66.4u 0 66.5u 1u 66.6u 0 66.7u 1u 66.8u 0 66.9u 1u
+ 67.0u 0 67.1u 1u 67.2u 0 67.3u 1u 67.4u 0 67.5u 1u 67.6u 0 67.7u 1u 67.8u 0 67.9u 1u
+ 68.0u 0 68.1u 1u 68.2u 0 68.3u 1u 68.4u 0 68.5u 1u 68.6u 0 68.7u 1u 68.8u 0 68.9u 1u
+ 69.0u 0 69.1u 1u 69.2u 0 69.3u 1u 69.4u 0 69.5u 1u 69.6u 0 69.7u 1u 69.8u 0 69.9u 1u
+ 70.0u 0)
rtick tick 0 1k

xbias vdd_b 0 ib_amp ib_sh ib_dac ib_ph vmm vbr bias
xload_amp ib_amp ib_amp vdd_b vdd_b sg13_hv_pmos w=2u l=1.7u
xload_sh ib_sh ib_sh vdd_b vdd_b sg13_hv_pmos w=2u l=1.7u
xload_ph ph_mid ph_mid vdd_b vdd_b sg13_hv_pmos w=1u l=4u m=4
xload_phc ib_ph ib_ph ph_mid vdd_b sg13_hv_pmos w=1u l=1u m=4

xdac vdd_d 0 vddd ib_dac d0 d1 d2 d3 d4 d5 d6 d7 outa outb dac
vout_a outa bp 0
vout_b outb bn 0
xbridge bp bn 0 bridge

* code n is applied at 400 us + (n - 0.9) x 20 us and read 18 us later, at 400 us + n x 20 us.
* A DC sweep is not used: Newton fails on the nanoampere nodes of the LSB stacks.
vcode0 code0 0 pwl(0 0 402u 0 402.01u {vddd} 422u {vddd} 422.01u 0 442u 0
+ 442.01u {vddd} 462u {vddd} 462.01u 0 482u 0 482.01u {vddd} 502u {vddd}
+ 502.01u 0 522u 0 522.01u {vddd} 542u {vddd} 542.01u 0 562u 0
+ 562.01u {vddd} 582u {vddd} 582.01u 0 602u 0 602.01u {vddd} 622u {vddd}
+ 622.01u 0 642u 0 642.01u {vddd} 662u {vddd} 662.01u 0 682u 0
+ 682.01u {vddd} 702u {vddd} 702.01u 0 722u 0 722.01u {vddd} 742u {vddd}
+ 742.01u 0 762u 0 762.01u {vddd} 782u {vddd} 782.01u 0 802u 0
+ 802.01u {vddd} 822u {vddd} 822.01u 0 842u 0 842.01u {vddd} 862u {vddd}
+ 862.01u 0 882u 0 882.01u {vddd} 902u {vddd} 902.01u 0 922u 0
+ 922.01u {vddd} 942u {vddd} 942.01u 0 962u 0 962.01u {vddd} 982u {vddd}
+ 982.01u 0 1002u 0 1002.01u {vddd} 1022u {vddd} 1022.01u 0 1042u 0
+ 1042.01u {vddd} 1062u {vddd} 1062.01u 0 1082u 0 1082.01u {vddd} 1102u {vddd}
+ 1102.01u 0 1122u 0 1122.01u {vddd} 1142u {vddd} 1142.01u 0 1162u 0
+ 1162.01u {vddd} 1182u {vddd} 1182.01u 0 1202u 0 1202.01u {vddd} 1222u {vddd}
+ 1222.01u 0 1242u 0 1242.01u {vddd} 1262u {vddd} 1262.01u 0 1282u 0
+ 1282.01u {vddd} 1302u {vddd} 1302.01u 0 1322u 0 1322.01u {vddd} 1342u {vddd}
+ 1342.01u 0 1362u 0 1362.01u {vddd} 1382u {vddd} 1382.01u 0 1402u 0
+ 1402.01u {vddd} 1422u {vddd} 1422.01u 0 1442u 0 1442.01u {vddd} 1462u {vddd}
+ 1462.01u 0 1482u 0 1482.01u {vddd} 1502u {vddd} 1502.01u 0 1522u 0
+ 1522.01u {vddd} 1542u {vddd} 1542.01u 0 1562u 0 1562.01u {vddd} 1582u {vddd}
+ 1582.01u 0 1602u 0 1602.01u {vddd} 1622u {vddd} 1622.01u 0 1642u 0
+ 1642.01u {vddd} 1662u {vddd} 1662.01u 0 1682u 0 1682.01u {vddd} 1702u {vddd}
+ 1702.01u 0 1722u 0 1722.01u {vddd} 1742u {vddd} 1742.01u 0 1762u 0
+ 1762.01u {vddd} 1782u {vddd} 1782.01u 0 1802u 0 1802.01u {vddd} 1822u {vddd}
+ 1822.01u 0 1842u 0 1842.01u {vddd} 1862u {vddd} 1862.01u 0 1882u 0
+ 1882.01u {vddd} 1902u {vddd} 1902.01u 0 1922u 0 1922.01u {vddd} 1942u {vddd}
+ 1942.01u 0 1962u 0 1962.01u {vddd} 1982u {vddd} 1982.01u 0 2002u 0
+ 2002.01u {vddd} 2022u {vddd} 2022.01u 0 2042u 0 2042.01u {vddd} 2062u {vddd}
+ 2062.01u 0 2082u 0 2082.01u {vddd} 2102u {vddd} 2102.01u 0 2122u 0
+ 2122.01u {vddd} 2142u {vddd} 2142.01u 0 2162u 0 2162.01u {vddd} 2182u {vddd}
+ 2182.01u 0 2202u 0 2202.01u {vddd} 2222u {vddd} 2222.01u 0 2242u 0
+ 2242.01u {vddd} 2262u {vddd} 2262.01u 0 2282u 0 2282.01u {vddd} 2302u {vddd}
+ 2302.01u 0 2322u 0 2322.01u {vddd} 2342u {vddd} 2342.01u 0 2362u 0
+ 2362.01u {vddd} 2382u {vddd} 2382.01u 0 2402u 0 2402.01u {vddd} 2422u {vddd}
+ 2422.01u 0 2442u 0 2442.01u {vddd} 2462u {vddd} 2462.01u 0 2482u 0
+ 2482.01u {vddd} 2502u {vddd} 2502.01u 0 2522u 0 2522.01u {vddd} 2542u {vddd}
+ 2542.01u 0 2562u 0 2562.01u {vddd} 2582u {vddd} 2582.01u 0 2602u 0
+ 2602.01u {vddd} 2622u {vddd} 2622.01u 0 2642u 0 2642.01u {vddd} 2662u {vddd}
+ 2662.01u 0 2682u 0 2682.01u {vddd} 2702u {vddd} 2702.01u 0 2722u 0
+ 2722.01u {vddd} 2742u {vddd} 2742.01u 0 2762u 0 2762.01u {vddd} 2782u {vddd}
+ 2782.01u 0 2802u 0 2802.01u {vddd} 2822u {vddd} 2822.01u 0 2842u 0
+ 2842.01u {vddd} 2862u {vddd} 2862.01u 0 2882u 0 2882.01u {vddd} 2902u {vddd}
+ 2902.01u 0 2922u 0 2922.01u {vddd} 2942u {vddd} 2942.01u 0 2962u 0
+ 2962.01u {vddd} 2982u {vddd} 2982.01u 0 3002u 0 3002.01u {vddd} 3022u {vddd}
+ 3022.01u 0 3042u 0 3042.01u {vddd} 3062u {vddd} 3062.01u 0 3082u 0
+ 3082.01u {vddd} 3102u {vddd} 3102.01u 0 3122u 0 3122.01u {vddd} 3142u {vddd}
+ 3142.01u 0 3162u 0 3162.01u {vddd} 3182u {vddd} 3182.01u 0 3202u 0
+ 3202.01u {vddd} 3222u {vddd} 3222.01u 0 3242u 0 3242.01u {vddd} 3262u {vddd}
+ 3262.01u 0 3282u 0 3282.01u {vddd} 3302u {vddd} 3302.01u 0 3322u 0
+ 3322.01u {vddd} 3342u {vddd} 3342.01u 0 3362u 0 3362.01u {vddd} 3382u {vddd}
+ 3382.01u 0 3402u 0 3402.01u {vddd} 3422u {vddd} 3422.01u 0 3442u 0
+ 3442.01u {vddd} 3462u {vddd} 3462.01u 0 3482u 0 3482.01u {vddd} 3502u {vddd}
+ 3502.01u 0 3522u 0 3522.01u {vddd} 3542u {vddd} 3542.01u 0 3562u 0
+ 3562.01u {vddd} 3582u {vddd} 3582.01u 0 3602u 0 3602.01u {vddd} 3622u {vddd}
+ 3622.01u 0 3642u 0 3642.01u {vddd} 3662u {vddd} 3662.01u 0 3682u 0
+ 3682.01u {vddd} 3702u {vddd} 3702.01u 0 3722u 0 3722.01u {vddd} 3742u {vddd}
+ 3742.01u 0 3762u 0 3762.01u {vddd} 3782u {vddd} 3782.01u 0 3802u 0
+ 3802.01u {vddd} 3822u {vddd} 3822.01u 0 3842u 0 3842.01u {vddd} 3862u {vddd}
+ 3862.01u 0 3882u 0 3882.01u {vddd} 3902u {vddd} 3902.01u 0 3922u 0
+ 3922.01u {vddd} 3942u {vddd} 3942.01u 0 3962u 0 3962.01u {vddd} 3982u {vddd}
+ 3982.01u 0 4002u 0 4002.01u {vddd} 4022u {vddd} 4022.01u 0 4042u 0
+ 4042.01u {vddd} 4062u {vddd} 4062.01u 0 4082u 0 4082.01u {vddd} 4102u {vddd}
+ 4102.01u 0 4122u 0 4122.01u {vddd} 4142u {vddd} 4142.01u 0 4162u 0
+ 4162.01u {vddd} 4182u {vddd} 4182.01u 0 4202u 0 4202.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4242u 0 4242.01u {vddd} 4262u {vddd} 4262.01u 0 4282u 0
+ 4282.01u {vddd} 4302u {vddd} 4302.01u 0 4322u 0 4322.01u {vddd} 4342u {vddd}
+ 4342.01u 0 4362u 0 4362.01u {vddd} 4382u {vddd} 4382.01u 0 4402u 0
+ 4402.01u {vddd} 4422u {vddd} 4422.01u 0 4442u 0 4442.01u {vddd} 4462u {vddd}
+ 4462.01u 0 4482u 0 4482.01u {vddd} 4502u {vddd} 4502.01u 0 4522u 0
+ 4522.01u {vddd} 4542u {vddd} 4542.01u 0 4562u 0 4562.01u {vddd} 4582u {vddd}
+ 4582.01u 0 4602u 0 4602.01u {vddd} 4622u {vddd} 4622.01u 0 4642u 0
+ 4642.01u {vddd} 4662u {vddd} 4662.01u 0 4682u 0 4682.01u {vddd} 4702u {vddd}
+ 4702.01u 0 4722u 0 4722.01u {vddd} 4742u {vddd} 4742.01u 0 4762u 0
+ 4762.01u {vddd} 4782u {vddd} 4782.01u 0 4802u 0 4802.01u {vddd} 4822u {vddd}
+ 4822.01u 0 4842u 0 4842.01u {vddd} 4862u {vddd} 4862.01u 0 4882u 0
+ 4882.01u {vddd} 4902u {vddd} 4902.01u 0 4922u 0 4922.01u {vddd} 4942u {vddd}
+ 4942.01u 0 4962u 0 4962.01u {vddd} 4982u {vddd} 4982.01u 0 5002u 0
+ 5002.01u {vddd} 5022u {vddd} 5022.01u 0 5042u 0 5042.01u {vddd} 5062u {vddd}
+ 5062.01u 0 5082u 0 5082.01u {vddd} 5102u {vddd} 5102.01u 0 5122u 0
+ 5122.01u {vddd} 5142u {vddd} 5142.01u 0 5162u 0 5162.01u {vddd} 5182u {vddd}
+ 5182.01u 0 5202u 0 5202.01u {vddd} 5222u {vddd} 5222.01u 0 5242u 0
+ 5242.01u {vddd} 5262u {vddd} 5262.01u 0 5282u 0 5282.01u {vddd} 5302u {vddd}
+ 5302.01u 0 5322u 0 5322.01u {vddd} 5342u {vddd} 5342.01u 0 5362u 0
+ 5362.01u {vddd} 5382u {vddd} 5382.01u 0 5402u 0 5402.01u {vddd} 5422u {vddd}
+ 5422.01u 0 5442u 0 5442.01u {vddd} 5462u {vddd} 5462.01u 0 5482u 0
+ 5482.01u {vddd})
rcode0 code0 d0 1k
vcode1 code1 0 pwl(0 0 422u 0 422.01u {vddd} 462u {vddd} 462.01u 0 502u 0
+ 502.01u {vddd} 542u {vddd} 542.01u 0 582u 0 582.01u {vddd} 622u {vddd}
+ 622.01u 0 662u 0 662.01u {vddd} 702u {vddd} 702.01u 0 742u 0
+ 742.01u {vddd} 782u {vddd} 782.01u 0 822u 0 822.01u {vddd} 862u {vddd}
+ 862.01u 0 902u 0 902.01u {vddd} 942u {vddd} 942.01u 0 982u 0
+ 982.01u {vddd} 1022u {vddd} 1022.01u 0 1062u 0 1062.01u {vddd} 1102u {vddd}
+ 1102.01u 0 1142u 0 1142.01u {vddd} 1182u {vddd} 1182.01u 0 1222u 0
+ 1222.01u {vddd} 1262u {vddd} 1262.01u 0 1302u 0 1302.01u {vddd} 1342u {vddd}
+ 1342.01u 0 1382u 0 1382.01u {vddd} 1422u {vddd} 1422.01u 0 1462u 0
+ 1462.01u {vddd} 1502u {vddd} 1502.01u 0 1542u 0 1542.01u {vddd} 1582u {vddd}
+ 1582.01u 0 1622u 0 1622.01u {vddd} 1662u {vddd} 1662.01u 0 1702u 0
+ 1702.01u {vddd} 1742u {vddd} 1742.01u 0 1782u 0 1782.01u {vddd} 1822u {vddd}
+ 1822.01u 0 1862u 0 1862.01u {vddd} 1902u {vddd} 1902.01u 0 1942u 0
+ 1942.01u {vddd} 1982u {vddd} 1982.01u 0 2022u 0 2022.01u {vddd} 2062u {vddd}
+ 2062.01u 0 2102u 0 2102.01u {vddd} 2142u {vddd} 2142.01u 0 2182u 0
+ 2182.01u {vddd} 2222u {vddd} 2222.01u 0 2262u 0 2262.01u {vddd} 2302u {vddd}
+ 2302.01u 0 2342u 0 2342.01u {vddd} 2382u {vddd} 2382.01u 0 2422u 0
+ 2422.01u {vddd} 2462u {vddd} 2462.01u 0 2502u 0 2502.01u {vddd} 2542u {vddd}
+ 2542.01u 0 2582u 0 2582.01u {vddd} 2622u {vddd} 2622.01u 0 2662u 0
+ 2662.01u {vddd} 2702u {vddd} 2702.01u 0 2742u 0 2742.01u {vddd} 2782u {vddd}
+ 2782.01u 0 2822u 0 2822.01u {vddd} 2862u {vddd} 2862.01u 0 2902u 0
+ 2902.01u {vddd} 2942u {vddd} 2942.01u 0 2982u 0 2982.01u {vddd} 3022u {vddd}
+ 3022.01u 0 3062u 0 3062.01u {vddd} 3102u {vddd} 3102.01u 0 3142u 0
+ 3142.01u {vddd} 3182u {vddd} 3182.01u 0 3222u 0 3222.01u {vddd} 3262u {vddd}
+ 3262.01u 0 3302u 0 3302.01u {vddd} 3342u {vddd} 3342.01u 0 3382u 0
+ 3382.01u {vddd} 3422u {vddd} 3422.01u 0 3462u 0 3462.01u {vddd} 3502u {vddd}
+ 3502.01u 0 3542u 0 3542.01u {vddd} 3582u {vddd} 3582.01u 0 3622u 0
+ 3622.01u {vddd} 3662u {vddd} 3662.01u 0 3702u 0 3702.01u {vddd} 3742u {vddd}
+ 3742.01u 0 3782u 0 3782.01u {vddd} 3822u {vddd} 3822.01u 0 3862u 0
+ 3862.01u {vddd} 3902u {vddd} 3902.01u 0 3942u 0 3942.01u {vddd} 3982u {vddd}
+ 3982.01u 0 4022u 0 4022.01u {vddd} 4062u {vddd} 4062.01u 0 4102u 0
+ 4102.01u {vddd} 4142u {vddd} 4142.01u 0 4182u 0 4182.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4262u 0 4262.01u {vddd} 4302u {vddd} 4302.01u 0 4342u 0
+ 4342.01u {vddd} 4382u {vddd} 4382.01u 0 4422u 0 4422.01u {vddd} 4462u {vddd}
+ 4462.01u 0 4502u 0 4502.01u {vddd} 4542u {vddd} 4542.01u 0 4582u 0
+ 4582.01u {vddd} 4622u {vddd} 4622.01u 0 4662u 0 4662.01u {vddd} 4702u {vddd}
+ 4702.01u 0 4742u 0 4742.01u {vddd} 4782u {vddd} 4782.01u 0 4822u 0
+ 4822.01u {vddd} 4862u {vddd} 4862.01u 0 4902u 0 4902.01u {vddd} 4942u {vddd}
+ 4942.01u 0 4982u 0 4982.01u {vddd} 5022u {vddd} 5022.01u 0 5062u 0
+ 5062.01u {vddd} 5102u {vddd} 5102.01u 0 5142u 0 5142.01u {vddd} 5182u {vddd}
+ 5182.01u 0 5222u 0 5222.01u {vddd} 5262u {vddd} 5262.01u 0 5302u 0
+ 5302.01u {vddd} 5342u {vddd} 5342.01u 0 5382u 0 5382.01u {vddd} 5422u {vddd}
+ 5422.01u 0 5462u 0 5462.01u {vddd})
rcode1 code1 d1 1k
vcode2 code2 0 pwl(0 0 462u 0 462.01u {vddd} 542u {vddd} 542.01u 0 622u 0
+ 622.01u {vddd} 702u {vddd} 702.01u 0 782u 0 782.01u {vddd} 862u {vddd}
+ 862.01u 0 942u 0 942.01u {vddd} 1022u {vddd} 1022.01u 0 1102u 0
+ 1102.01u {vddd} 1182u {vddd} 1182.01u 0 1262u 0 1262.01u {vddd} 1342u {vddd}
+ 1342.01u 0 1422u 0 1422.01u {vddd} 1502u {vddd} 1502.01u 0 1582u 0
+ 1582.01u {vddd} 1662u {vddd} 1662.01u 0 1742u 0 1742.01u {vddd} 1822u {vddd}
+ 1822.01u 0 1902u 0 1902.01u {vddd} 1982u {vddd} 1982.01u 0 2062u 0
+ 2062.01u {vddd} 2142u {vddd} 2142.01u 0 2222u 0 2222.01u {vddd} 2302u {vddd}
+ 2302.01u 0 2382u 0 2382.01u {vddd} 2462u {vddd} 2462.01u 0 2542u 0
+ 2542.01u {vddd} 2622u {vddd} 2622.01u 0 2702u 0 2702.01u {vddd} 2782u {vddd}
+ 2782.01u 0 2862u 0 2862.01u {vddd} 2942u {vddd} 2942.01u 0 3022u 0
+ 3022.01u {vddd} 3102u {vddd} 3102.01u 0 3182u 0 3182.01u {vddd} 3262u {vddd}
+ 3262.01u 0 3342u 0 3342.01u {vddd} 3422u {vddd} 3422.01u 0 3502u 0
+ 3502.01u {vddd} 3582u {vddd} 3582.01u 0 3662u 0 3662.01u {vddd} 3742u {vddd}
+ 3742.01u 0 3822u 0 3822.01u {vddd} 3902u {vddd} 3902.01u 0 3982u 0
+ 3982.01u {vddd} 4062u {vddd} 4062.01u 0 4142u 0 4142.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4302u 0 4302.01u {vddd} 4382u {vddd} 4382.01u 0 4462u 0
+ 4462.01u {vddd} 4542u {vddd} 4542.01u 0 4622u 0 4622.01u {vddd} 4702u {vddd}
+ 4702.01u 0 4782u 0 4782.01u {vddd} 4862u {vddd} 4862.01u 0 4942u 0
+ 4942.01u {vddd} 5022u {vddd} 5022.01u 0 5102u 0 5102.01u {vddd} 5182u {vddd}
+ 5182.01u 0 5262u 0 5262.01u {vddd} 5342u {vddd} 5342.01u 0 5422u 0
+ 5422.01u {vddd})
rcode2 code2 d2 1k
vcode3 code3 0 pwl(0 0 542u 0 542.01u {vddd} 702u {vddd} 702.01u 0 862u 0
+ 862.01u {vddd} 1022u {vddd} 1022.01u 0 1182u 0 1182.01u {vddd} 1342u {vddd}
+ 1342.01u 0 1502u 0 1502.01u {vddd} 1662u {vddd} 1662.01u 0 1822u 0
+ 1822.01u {vddd} 1982u {vddd} 1982.01u 0 2142u 0 2142.01u {vddd} 2302u {vddd}
+ 2302.01u 0 2462u 0 2462.01u {vddd} 2622u {vddd} 2622.01u 0 2782u 0
+ 2782.01u {vddd} 2942u {vddd} 2942.01u 0 3102u 0 3102.01u {vddd} 3262u {vddd}
+ 3262.01u 0 3422u 0 3422.01u {vddd} 3582u {vddd} 3582.01u 0 3742u 0
+ 3742.01u {vddd} 3902u {vddd} 3902.01u 0 4062u 0 4062.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4382u 0 4382.01u {vddd} 4542u {vddd} 4542.01u 0 4702u 0
+ 4702.01u {vddd} 4862u {vddd} 4862.01u 0 5022u 0 5022.01u {vddd} 5182u {vddd}
+ 5182.01u 0 5342u 0 5342.01u {vddd})
rcode3 code3 d3 1k
vcode4 code4 0 pwl(0 0 702u 0 702.01u {vddd} 1022u {vddd} 1022.01u 0 1342u 0
+ 1342.01u {vddd} 1662u {vddd} 1662.01u 0 1982u 0 1982.01u {vddd} 2302u {vddd}
+ 2302.01u 0 2622u 0 2622.01u {vddd} 2942u {vddd} 2942.01u 0 3262u 0
+ 3262.01u {vddd} 3582u {vddd} 3582.01u 0 3902u 0 3902.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4542u 0 4542.01u {vddd} 4862u {vddd} 4862.01u 0 5182u 0
+ 5182.01u {vddd})
rcode4 code4 d4 1k
vcode5 code5 0 pwl(0 0 1022u 0 1022.01u {vddd} 1662u {vddd} 1662.01u 0 2302u 0
+ 2302.01u {vddd} 2942u {vddd} 2942.01u 0 3582u 0 3582.01u {vddd} 4222u {vddd}
+ 4222.01u 0 4862u 0 4862.01u {vddd})
rcode5 code5 d5 1k
vcode6 code6 0 pwl(0 0 1662u 0 1662.01u {vddd} 2942u {vddd} 2942.01u 0 4222u 0
+ 4222.01u {vddd})
rcode6 code6 d6 1k
vcode7 code7 0 pwl(0 0 2942u 0 2942.01u {vddd})
rcode7 code7 d7 1k

.save v(bp) v(bn) i(vdd_dac) i(vdd_bias) i(vout_a) i(vout_b)
.control
tran 20u 5500u 0 1u
meas tran idd_dac find i(vdd_dac) at=400u
meas tran idd_bias find i(vdd_bias) at=400u
meas tran full_scale find i(vout_a) at=400u
let idd_dac_ua = -idd_dac*1e6
let idd_bias_ua = -idd_bias*1e6
let full_scale_na = full_scale*1e9
print idd_dac_ua idd_bias_ua full_scale_na
linearize v(bp) v(bn)
let code = (time - 400u)/20u
let vdiff = v(bp) - v(bn)
wrdata dac_transfer.txt code vdiff
.endc
.end
