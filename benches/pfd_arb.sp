* PFD and arbiter bench

* supplies, one for each block's power
Vdd vdd 0 {vdd}
Vp vddp 0 {vdd}
Va vdda 0 {vdd}

* edges: skew sweep, frequency steps, phase flag sweep
Vr r0 0 pwl(0 0 2000.0p 0 2100.0p {vdd} 12000.0p {vdd} 12100.0p 0 22000.0p 0 22100.0p {vdd} 32000.0p {vdd}
+ 32100.0p 0 42000.0p 0 42100.0p {vdd} 52000.0p {vdd} 52100.0p 0 62000.0p 0 62100.0p {vdd} 72000.0p {vdd}
+ 72100.0p 0 82000.0p 0 82100.0p {vdd} 92000.0p {vdd} 92100.0p 0 102000.0p 0 102100.0p {vdd} 112000.0p {vdd}
+ 112100.0p 0 122000.0p 0 122100.0p {vdd} 132000.0p {vdd} 132100.0p 0 142000.0p 0 142100.0p {vdd} 152000.0p {vdd}
+ 152100.0p 0 162000.0p 0 162100.0p {vdd} 172000.0p {vdd} 172100.0p 0 182000.0p 0 182100.0p {vdd} 192000.0p {vdd}
+ 192100.0p 0 202000.0p 0 202100.0p {vdd} 212000.0p {vdd} 212100.0p 0 222000.0p 0 222100.0p {vdd} 232000.0p {vdd}
+ 232100.0p 0 242000.0p 0 242100.0p {vdd} 252000.0p {vdd} 252100.0p 0 262000.0p 0 262100.0p {vdd} 272000.0p {vdd}
+ 272100.0p 0 282000.0p 0 282100.0p {vdd} 292000.0p {vdd} 292100.0p 0 302000.0p 0 302100.0p {vdd} 312000.0p {vdd}
+ 312100.0p 0 322000.0p 0 322100.0p {vdd} 332000.0p {vdd} 332100.0p 0 342000.0p 0 342100.0p {vdd} 352000.0p {vdd}
+ 352100.0p 0 362000.0p 0 362100.0p {vdd} 372000.0p {vdd} 372100.0p 0 382000.0p 0 382100.0p {vdd} 392000.0p {vdd}
+ 392100.0p 0 402000.0p 0 402100.0p {vdd} 412000.0p {vdd} 412100.0p 0 422000.0p 0 422100.0p {vdd} 432000.0p {vdd}
+ 432100.0p 0 442000.0p 0 442100.0p {vdd} 452000.0p {vdd} 452100.0p 0 462000.0p 0 462100.0p {vdd} 472000.0p {vdd}
+ 472100.0p 0 482000.0p 0 482100.0p {vdd} 492000.0p {vdd} 492100.0p 0 502000.0p 0 502100.0p {vdd} 512000.0p {vdd}
+ 512100.0p 0 522000.0p 0 522100.0p {vdd} 532000.0p {vdd} 532100.0p 0 542000.0p 0 542100.0p {vdd} 552000.0p {vdd}
+ 552100.0p 0 562000.0p 0 562100.0p {vdd} 572000.0p {vdd} 572100.0p 0 582000.0p 0 582100.0p {vdd} 592000.0p {vdd}
+ 592100.0p 0 602000.0p 0 602100.0p {vdd} 612000.0p {vdd} 612100.0p 0 622000.0p 0 622100.0p {vdd} 632000.0p {vdd}
+ 632100.0p 0 642000.0p 0 642100.0p {vdd} 652000.0p {vdd} 652100.0p 0 662000.0p 0 662100.0p {vdd} 672000.0p {vdd}
+ 672100.0p 0 682000.0p 0 682100.0p {vdd} 692000.0p {vdd} 692100.0p 0 702000.0p 0 702100.0p {vdd} 712000.0p {vdd}
+ 712100.0p 0 722000.0p 0 722100.0p {vdd} 732000.0p {vdd} 732100.0p 0 742000.0p 0 742100.0p {vdd} 752000.0p {vdd}
+ 752100.0p 0 762000.0p 0 762100.0p {vdd} 772000.0p {vdd} 772100.0p 0 782000.0p 0 782100.0p {vdd} 792000.0p {vdd}
+ 792100.0p 0 802000.0p 0 802100.0p {vdd} 812000.0p {vdd} 812100.0p 0 822000.0p 0 822100.0p {vdd} 832000.0p {vdd}
+ 832100.0p 0 842000.0p 0 842100.0p {vdd} 852000.0p {vdd} 852100.0p 0 862000.0p 0 862100.0p {vdd} 872000.0p {vdd}
+ 872100.0p 0 882000.0p 0 882100.0p {vdd} 892000.0p {vdd} 892100.0p 0 902000.0p 0 902100.0p {vdd} 912000.0p {vdd}
+ 912100.0p 0 922000.0p 0 922100.0p {vdd} 932000.0p {vdd} 932100.0p 0 942000.0p 0 942100.0p {vdd} 952000.0p {vdd}
+ 952100.0p 0 962000.0p 0 962100.0p {vdd} 972000.0p {vdd} 972100.0p 0 982000.0p 0 982100.0p {vdd} 992000.0p {vdd}
+ 992100.0p 0 1002000.0p 0 1002100.0p {vdd} 1012000.0p {vdd} 1012100.0p 0 1022000.0p 0 1022100.0p {vdd} 1032000.0p {vdd}
+ 1032100.0p 0 1042000.0p 0 1042100.0p {vdd} 1052000.0p {vdd} 1052100.0p 0 1062000.0p 0 1062100.0p {vdd} 1072000.0p {vdd}
+ 1072100.0p 0 1082000.0p 0 1082100.0p {vdd} 1092000.0p {vdd} 1092100.0p 0 1102000.0p 0 1102100.0p {vdd} 1112000.0p {vdd}
+ 1112100.0p 0 1122000.0p 0 1122100.0p {vdd} 1132000.0p {vdd} 1132100.0p 0 1142000.0p 0 1142100.0p {vdd} 1152000.0p {vdd}
+ 1152100.0p 0 1162000.0p 0 1162100.0p {vdd} 1172000.0p {vdd} 1172100.0p 0 1182000.0p 0 1182100.0p {vdd} 1192000.0p {vdd}
+ 1192100.0p 0 1202000.0p 0 1202100.0p {vdd} 1212000.0p {vdd} 1212100.0p 0 1222000.0p 0 1222100.0p {vdd} 1232000.0p {vdd}
+ 1232100.0p 0 1242000.0p 0 1242100.0p {vdd} 1252000.0p {vdd} 1252100.0p 0 1262000.0p 0 1262100.0p {vdd} 1272000.0p {vdd}
+ 1272100.0p 0 1282000.0p 0 1282100.0p {vdd} 1292000.0p {vdd} 1292100.0p 0 1302000.0p 0 1302100.0p {vdd} 1312000.0p {vdd}
+ 1312100.0p 0 1322000.0p 0 1322100.0p {vdd} 1332000.0p {vdd} 1332100.0p 0 1342000.0p 0 1342100.0p {vdd} 1352000.0p {vdd}
+ 1352100.0p 0 1362000.0p 0 1362100.0p {vdd} 1372000.0p {vdd} 1372100.0p 0 1382000.0p 0 1382100.0p {vdd} 1392000.0p {vdd}
+ 1392100.0p 0 1402000.0p 0 1402100.0p {vdd} 1412000.0p {vdd} 1412100.0p 0 1422000.0p 0 1422100.0p {vdd} 1432000.0p {vdd}
+ 1432100.0p 0 1442000.0p 0 1442100.0p {vdd} 1452000.0p {vdd} 1452100.0p 0 1462000.0p 0 1462100.0p {vdd} 1472000.0p {vdd}
+ 1472100.0p 0 1482000.0p 0 1482100.0p {vdd} 1492000.0p {vdd} 1492100.0p 0 1502000.0p 0 1502100.0p {vdd} 1512000.0p {vdd}
+ 1512100.0p 0 1522000.0p 0 1522100.0p {vdd} 1532000.0p {vdd} 1532100.0p 0 1542000.0p 0 1542100.0p {vdd} 1552000.0p {vdd}
+ 1552100.0p 0 1562000.0p 0 1562100.0p {vdd} 1572000.0p {vdd} 1572100.0p 0 1582000.0p 0 1582100.0p {vdd} 1592000.0p {vdd}
+ 1592100.0p 0 1602000.0p 0 1602100.0p {vdd} 1612000.0p {vdd} 1612100.0p 0 1622000.0p 0 1622100.0p {vdd} 1632000.0p {vdd}
+ 1632100.0p 0 1642000.0p 0 1642100.0p {vdd} 1652000.0p {vdd} 1652100.0p 0 1662000.0p 0 1662100.0p {vdd} 1672000.0p {vdd}
+ 1672100.0p 0 1682000.0p 0 1682100.0p {vdd} 1692000.0p {vdd} 1692100.0p 0 1702000.0p 0 1702100.0p {vdd} 1712000.0p {vdd}
+ 1712100.0p 0 1722000.0p 0 1722100.0p {vdd} 1732000.0p {vdd} 1732100.0p 0 1742000.0p 0 1742100.0p {vdd} 1752000.0p {vdd}
+ 1752100.0p 0 1762000.0p 0 1762100.0p {vdd} 1772000.0p {vdd} 1772100.0p 0 1782000.0p 0 1782100.0p {vdd} 1792000.0p {vdd}
+ 1792100.0p 0 1802000.0p 0 1802100.0p {vdd} 1812000.0p {vdd} 1812100.0p 0 1822000.0p 0 1822100.0p {vdd} 1832000.0p {vdd}
+ 1832100.0p 0 1842000.0p 0 1842100.0p {vdd} 1852000.0p {vdd} 1852100.0p 0 1862000.0p 0 1862100.0p {vdd} 1872000.0p {vdd}
+ 1872100.0p 0 1882000.0p 0 1882100.0p {vdd} 1892000.0p {vdd} 1892100.0p 0 1902000.0p 0 1902100.0p {vdd} 1912000.0p {vdd}
+ 1912100.0p 0 1922000.0p 0 1922100.0p {vdd} 1932000.0p {vdd} 1932100.0p 0 1942000.0p 0 1942100.0p {vdd} 1952000.0p {vdd}
+ 1952100.0p 0 1962000.0p 0 1962100.0p {vdd} 1972000.0p {vdd} 1972100.0p 0 1982000.0p 0 1982100.0p {vdd} 1992000.0p {vdd}
+ 1992100.0p 0 2002000.0p 0 2002100.0p {vdd} 2012000.0p {vdd} 2012100.0p 0 2022000.0p 0 2022100.0p {vdd} 2032000.0p {vdd}
+ 2032100.0p 0 2042000.0p 0 2042100.0p {vdd} 2052000.0p {vdd} 2052100.0p 0 2062000.0p 0 2062100.0p {vdd} 2072000.0p {vdd}
+ 2072100.0p 0
+ 2082000.0p 0 2082100.0p {vdd} 2092000.0p {vdd} 2092100.0p 0
+ 2102000.0p 0 2102100.0p {vdd} 2112000.0p {vdd} 2112100.0p 0
+ 2122000.0p 0 2122100.0p {vdd} 2132000.0p {vdd} 2132100.0p 0
+ 2142000.0p 0 2142100.0p {vdd} 2152000.0p {vdd} 2152100.0p 0
+ 2162000.0p 0 2162100.0p {vdd} 2172000.0p {vdd} 2172100.0p 0
+ 2182000.0p 0 2182100.0p {vdd} 2192000.0p {vdd} 2192100.0p 0
+ 2202000.0p 0 2202100.0p {vdd} 2212000.0p {vdd} 2212100.0p 0
+ 2222000.0p 0 2222100.0p {vdd} 2232000.0p {vdd} 2232100.0p 0
+ 2242000.0p 0 2242100.0p {vdd} 2252000.0p {vdd} 2252100.0p 0
+ 2262000.0p 0 2262100.0p {vdd} 2272000.0p {vdd} 2272100.0p 0
+ 2282000.0p 0 2282100.0p {vdd} 2292000.0p {vdd} 2292100.0p 0
+ 2302000.0p 0 2302100.0p {vdd} 2312000.0p {vdd} 2312100.0p 0
+ 2322000.0p 0 2322100.0p {vdd} 2332000.0p {vdd} 2332100.0p 0
+ 2342000.0p 0 2342100.0p {vdd} 2352000.0p {vdd} 2352100.0p 0
+ 2362000.0p 0 2362100.0p {vdd} 2372000.0p {vdd} 2372100.0p 0
+ 2382000.0p 0 2382100.0p {vdd} 2392000.0p {vdd} 2392100.0p 0
+ 2402000.0p 0 2402100.0p {vdd} 2412000.0p {vdd} 2412100.0p 0
+ 2422000.0p 0 2422100.0p {vdd} 2432000.0p {vdd} 2432100.0p 0
+ 2442000.0p 0 2442100.0p {vdd} 2452000.0p {vdd} 2452100.0p 0
+ 2462000.0p 0 2462100.0p {vdd} 2472000.0p {vdd} 2472100.0p 0
+ 2482000.0p 0 2482100.0p {vdd} 2492000.0p {vdd} 2492100.0p 0
+ 2502000.0p 0 2502100.0p {vdd} 2512000.0p {vdd} 2512100.0p 0
+ 2522000.0p 0 2522100.0p {vdd} 2532000.0p {vdd} 2532100.0p 0
+ 2542000.0p 0 2542100.0p {vdd} 2552000.0p {vdd} 2552100.0p 0
+ 2562000.0p 0 2562100.0p {vdd} 2572000.0p {vdd} 2572100.0p 0
+ 2582000.0p 0 2582100.0p {vdd} 2592000.0p {vdd} 2592100.0p 0
+ 2602000.0p 0 2602100.0p {vdd} 2612000.0p {vdd} 2612100.0p 0
+ 2622000.0p 0 2622100.0p {vdd} 2632000.0p {vdd} 2632100.0p 0
+ 2642000.0p 0 2642100.0p {vdd} 2652000.0p {vdd} 2652100.0p 0
+ 2662000.0p 0 2662100.0p {vdd} 2672000.0p {vdd} 2672100.0p 0
+ 2682000.0p 0 2682100.0p {vdd} 2692000.0p {vdd} 2692100.0p 0
+ 2702000.0p 0 2702100.0p {vdd} 2712000.0p {vdd} 2712100.0p 0
+ 2722000.0p 0 2722100.0p {vdd} 2732000.0p {vdd} 2732100.0p 0
+ 2742000.0p 0 2742100.0p {vdd} 2752000.0p {vdd} 2752100.0p 0
+ 2762000.0p 0 2762100.0p {vdd} 2772000.0p {vdd} 2772100.0p 0
+ 2782000.0p 0 2782100.0p {vdd} 2792000.0p {vdd} 2792100.0p 0
+ 2802000.0p 0 2802100.0p {vdd} 2812000.0p {vdd} 2812100.0p 0
+ 2822000.0p 0 2822100.0p {vdd} 2832000.0p {vdd} 2832100.0p 0
+ 2842000.0p 0 2842100.0p {vdd} 2852000.0p {vdd} 2852100.0p 0
+ 2862000.0p 0 2862100.0p {vdd} 2872000.0p {vdd} 2872100.0p 0
+ 2882000.0p 0 2882100.0p {vdd} 2892000.0p {vdd} 2892100.0p 0
+ 2902000.0p 0 2902100.0p {vdd} 2912000.0p {vdd} 2912100.0p 0
+ 2922000.0p 0 2922100.0p {vdd} 2932000.0p {vdd} 2932100.0p 0
+ 2942000.0p 0 2942100.0p {vdd} 2952000.0p {vdd} 2952100.0p 0
+ 2962000.0p 0 2962100.0p {vdd} 2972000.0p {vdd} 2972100.0p 0
+ 2982000.0p 0 2982100.0p {vdd} 2992000.0p {vdd} 2992100.0p 0)
Vf f0 0 pwl(0 0 1790.0p 0 1890.0p {vdd} 11790.0p {vdd} 11890.0p 0 21795.0p 0 21895.0p {vdd} 31795.0p {vdd}
+ 31895.0p 0 41800.0p 0 41900.0p {vdd} 51800.0p {vdd} 51900.0p 0 61805.0p 0 61905.0p {vdd} 71805.0p {vdd}
+ 71905.0p 0 81810.0p 0 81910.0p {vdd} 91810.0p {vdd} 91910.0p 0 101815.0p 0 101915.0p {vdd} 111815.0p {vdd}
+ 111915.0p 0 121820.0p 0 121920.0p {vdd} 131820.0p {vdd} 131920.0p 0 141825.0p 0 141925.0p {vdd} 151825.0p {vdd}
+ 151925.0p 0 161830.0p 0 161930.0p {vdd} 171830.0p {vdd} 171930.0p 0 181835.0p 0 181935.0p {vdd} 191835.0p {vdd}
+ 191935.0p 0 201840.0p 0 201940.0p {vdd} 211840.0p {vdd} 211940.0p 0 221845.0p 0 221945.0p {vdd} 231845.0p {vdd}
+ 231945.0p 0 241850.0p 0 241950.0p {vdd} 251850.0p {vdd} 251950.0p 0 261855.0p 0 261955.0p {vdd} 271855.0p {vdd}
+ 271955.0p 0 281860.0p 0 281960.0p {vdd} 291860.0p {vdd} 291960.0p 0 301865.0p 0 301965.0p {vdd} 311865.0p {vdd}
+ 311965.0p 0 321870.0p 0 321970.0p {vdd} 331870.0p {vdd} 331970.0p 0 341875.0p 0 341975.0p {vdd} 351875.0p {vdd}
+ 351975.0p 0 361880.0p 0 361980.0p {vdd} 371880.0p {vdd} 371980.0p 0 381885.0p 0 381985.0p {vdd} 391885.0p {vdd}
+ 391985.0p 0 401890.0p 0 401990.0p {vdd} 411890.0p {vdd} 411990.0p 0 421895.0p 0 421995.0p {vdd} 431895.0p {vdd}
+ 431995.0p 0 441900.0p 0 442000.0p {vdd} 451900.0p {vdd} 452000.0p 0 461905.0p 0 462005.0p {vdd} 471905.0p {vdd}
+ 472005.0p 0 481910.0p 0 482010.0p {vdd} 491910.0p {vdd} 492010.0p 0 501915.0p 0 502015.0p {vdd} 511915.0p {vdd}
+ 512015.0p 0 521920.0p 0 522020.0p {vdd} 531920.0p {vdd} 532020.0p 0 541925.0p 0 542025.0p {vdd} 551925.0p {vdd}
+ 552025.0p 0 561930.0p 0 562030.0p {vdd} 571930.0p {vdd} 572030.0p 0 581935.0p 0 582035.0p {vdd} 591935.0p {vdd}
+ 592035.0p 0 601940.0p 0 602040.0p {vdd} 611940.0p {vdd} 612040.0p 0 621945.0p 0 622045.0p {vdd} 631945.0p {vdd}
+ 632045.0p 0 641950.0p 0 642050.0p {vdd} 651950.0p {vdd} 652050.0p 0 661955.0p 0 662055.0p {vdd} 671955.0p {vdd}
+ 672055.0p 0 681960.0p 0 682060.0p {vdd} 691960.0p {vdd} 692060.0p 0 701965.0p 0 702065.0p {vdd} 711965.0p {vdd}
+ 712065.0p 0 721970.0p 0 722070.0p {vdd} 731970.0p {vdd} 732070.0p 0 741975.0p 0 742075.0p {vdd} 751975.0p {vdd}
+ 752075.0p 0 761980.0p 0 762080.0p {vdd} 771980.0p {vdd} 772080.0p 0 781985.0p 0 782085.0p {vdd} 791985.0p {vdd}
+ 792085.0p 0 801990.0p 0 802090.0p {vdd} 811990.0p {vdd} 812090.0p 0 821995.0p 0 822095.0p {vdd} 831995.0p {vdd}
+ 832095.0p 0 842000.0p 0 842100.0p {vdd} 852000.0p {vdd} 852100.0p 0 862005.0p 0 862105.0p {vdd} 872005.0p {vdd}
+ 872105.0p 0 882010.0p 0 882110.0p {vdd} 892010.0p {vdd} 892110.0p 0 902015.0p 0 902115.0p {vdd} 912015.0p {vdd}
+ 912115.0p 0 922020.0p 0 922120.0p {vdd} 932020.0p {vdd} 932120.0p 0 942025.0p 0 942125.0p {vdd} 952025.0p {vdd}
+ 952125.0p 0 962030.0p 0 962130.0p {vdd} 972030.0p {vdd} 972130.0p 0 982035.0p 0 982135.0p {vdd} 992035.0p {vdd}
+ 992135.0p 0 1002040.0p 0 1002140.0p {vdd} 1012040.0p {vdd} 1012140.0p 0 1022045.0p 0 1022145.0p {vdd} 1032045.0p {vdd}
+ 1032145.0p 0 1042050.0p 0 1042150.0p {vdd} 1052050.0p {vdd} 1052150.0p 0 1062055.0p 0 1062155.0p {vdd} 1072055.0p {vdd}
+ 1072155.0p 0 1082060.0p 0 1082160.0p {vdd} 1092060.0p {vdd} 1092160.0p 0 1102065.0p 0 1102165.0p {vdd} 1112065.0p {vdd}
+ 1112165.0p 0 1122070.0p 0 1122170.0p {vdd} 1132070.0p {vdd} 1132170.0p 0 1142075.0p 0 1142175.0p {vdd} 1152075.0p {vdd}
+ 1152175.0p 0 1162080.0p 0 1162180.0p {vdd} 1172080.0p {vdd} 1172180.0p 0 1182085.0p 0 1182185.0p {vdd} 1192085.0p {vdd}
+ 1192185.0p 0 1202090.0p 0 1202190.0p {vdd} 1212090.0p {vdd} 1212190.0p 0 1222095.0p 0 1222195.0p {vdd} 1232095.0p {vdd}
+ 1232195.0p 0 1242100.0p 0 1242200.0p {vdd} 1252100.0p {vdd} 1252200.0p 0 1262105.0p 0 1262205.0p {vdd} 1272105.0p {vdd}
+ 1272205.0p 0 1282110.0p 0 1282210.0p {vdd} 1292110.0p {vdd} 1292210.0p 0 1302115.0p 0 1302215.0p {vdd} 1312115.0p {vdd}
+ 1312215.0p 0 1322120.0p 0 1322220.0p {vdd} 1332120.0p {vdd} 1332220.0p 0 1342125.0p 0 1342225.0p {vdd} 1352125.0p {vdd}
+ 1352225.0p 0 1362130.0p 0 1362230.0p {vdd} 1372130.0p {vdd} 1372230.0p 0 1382135.0p 0 1382235.0p {vdd} 1392135.0p {vdd}
+ 1392235.0p 0 1402140.0p 0 1402240.0p {vdd} 1412140.0p {vdd} 1412240.0p 0 1422145.0p 0 1422245.0p {vdd} 1432145.0p {vdd}
+ 1432245.0p 0 1442150.0p 0 1442250.0p {vdd} 1452150.0p {vdd} 1452250.0p 0 1462155.0p 0 1462255.0p {vdd} 1472155.0p {vdd}
+ 1472255.0p 0 1482160.0p 0 1482260.0p {vdd} 1492160.0p {vdd} 1492260.0p 0 1502165.0p 0 1502265.0p {vdd} 1512165.0p {vdd}
+ 1512265.0p 0 1522170.0p 0 1522270.0p {vdd} 1532170.0p {vdd} 1532270.0p 0 1542175.0p 0 1542275.0p {vdd} 1552175.0p {vdd}
+ 1552275.0p 0 1562180.0p 0 1562280.0p {vdd} 1572180.0p {vdd} 1572280.0p 0 1582185.0p 0 1582285.0p {vdd} 1592185.0p {vdd}
+ 1592285.0p 0 1602190.0p 0 1602290.0p {vdd} 1612190.0p {vdd} 1612290.0p 0 1622195.0p 0 1622295.0p {vdd} 1632195.0p {vdd}
+ 1632295.0p 0 1642200.0p 0 1642300.0p {vdd} 1652200.0p {vdd} 1652300.0p 0 1683000.0p 0 1683100.0p {vdd} 1691333.3p {vdd}
+ 1691433.3p 0 1699666.7p 0 1699766.7p {vdd} 1708000.0p {vdd} 1708100.0p 0 1716333.3p 0 1716433.3p {vdd} 1724666.7p {vdd}
+ 1724766.7p 0 1733000.0p 0 1733100.0p {vdd} 1741333.3p {vdd} 1741433.3p 0 1749666.7p 0 1749766.7p {vdd} 1758000.0p {vdd}
+ 1758100.0p 0 1766333.3p 0 1766433.3p {vdd} 1774666.7p {vdd} 1774766.7p 0 1783000.0p 0 1783100.0p {vdd} 1791333.3p {vdd}
+ 1791433.3p 0 1799666.7p 0 1799766.7p {vdd} 1808000.0p {vdd} 1808100.0p 0 1816333.3p 0 1816433.3p {vdd} 1824666.7p {vdd}
+ 1824766.7p 0 1833000.0p 0 1833100.0p {vdd} 1841333.3p {vdd} 1841433.3p 0 1849666.7p 0 1849766.7p {vdd} 1858000.0p {vdd}
+ 1858100.0p 0 1883000.0p 0 1883100.0p {vdd} 1895500.0p {vdd} 1895600.0p 0 1908000.0p 0 1908100.0p {vdd} 1920500.0p {vdd}
+ 1920600.0p 0 1933000.0p 0 1933100.0p {vdd} 1945500.0p {vdd} 1945600.0p 0 1958000.0p 0 1958100.0p {vdd} 1970500.0p {vdd}
+ 1970600.0p 0 1983000.0p 0 1983100.0p {vdd} 1995500.0p {vdd} 1995600.0p 0 2008000.0p 0 2008100.0p {vdd} 2020500.0p {vdd}
+ 2020600.0p 0 2033000.0p 0 2033100.0p {vdd} 2045500.0p {vdd} 2045600.0p 0 2058000.0p 0 2058100.0p {vdd} 2070500.0p {vdd}
+ 2070600.0p 0
+ 2082000.0p 0 2082100.0p {vdd} 2092000.0p {vdd} 2092100.0p 0
+ 2102000.0p 0 2102100.0p {vdd} 2112000.0p {vdd} 2112100.0p 0
+ 2122400.0p 0 2122500.0p {vdd} 2132400.0p {vdd} 2132500.0p 0
+ 2142500.0p 0 2142600.0p {vdd} 2152500.0p {vdd} 2152600.0p 0
+ 2162600.0p 0 2162700.0p {vdd} 2172600.0p {vdd} 2172700.0p 0
+ 2182700.0p 0 2182800.0p {vdd} 2192700.0p {vdd} 2192800.0p 0
+ 2202800.0p 0 2202900.0p {vdd} 2212800.0p {vdd} 2212900.0p 0
+ 2222900.0p 0 2223000.0p {vdd} 2232900.0p {vdd} 2233000.0p 0
+ 2243000.0p 0 2243100.0p {vdd} 2253000.0p {vdd} 2253100.0p 0
+ 2263100.0p 0 2263200.0p {vdd} 2273100.0p {vdd} 2273200.0p 0
+ 2283200.0p 0 2283300.0p {vdd} 2293200.0p {vdd} 2293300.0p 0
+ 2303300.0p 0 2303400.0p {vdd} 2313300.0p {vdd} 2313400.0p 0
+ 2323400.0p 0 2323500.0p {vdd} 2333400.0p {vdd} 2333500.0p 0
+ 2343500.0p 0 2343600.0p {vdd} 2353500.0p {vdd} 2353600.0p 0
+ 2363600.0p 0 2363700.0p {vdd} 2373600.0p {vdd} 2373700.0p 0
+ 2383700.0p 0 2383800.0p {vdd} 2393700.0p {vdd} 2393800.0p 0
+ 2403800.0p 0 2403900.0p {vdd} 2413800.0p {vdd} 2413900.0p 0
+ 2423900.0p 0 2424000.0p {vdd} 2433900.0p {vdd} 2434000.0p 0
+ 2444000.0p 0 2444100.0p {vdd} 2454000.0p {vdd} 2454100.0p 0
+ 2464100.0p 0 2464200.0p {vdd} 2474100.0p {vdd} 2474200.0p 0
+ 2484200.0p 0 2484300.0p {vdd} 2494200.0p {vdd} 2494300.0p 0
+ 2504300.0p 0 2504400.0p {vdd} 2514300.0p {vdd} 2514400.0p 0
+ 2524400.0p 0 2524500.0p {vdd} 2534400.0p {vdd} 2534500.0p 0
+ 2542000.0p 0 2542100.0p {vdd} 2552000.0p {vdd} 2552100.0p 0
+ 2562000.0p 0 2562100.0p {vdd} 2572000.0p {vdd} 2572100.0p 0
+ 2581600.0p 0 2581700.0p {vdd} 2591600.0p {vdd} 2591700.0p 0
+ 2601500.0p 0 2601600.0p {vdd} 2611500.0p {vdd} 2611600.0p 0
+ 2621400.0p 0 2621500.0p {vdd} 2631400.0p {vdd} 2631500.0p 0
+ 2641300.0p 0 2641400.0p {vdd} 2651300.0p {vdd} 2651400.0p 0
+ 2661200.0p 0 2661300.0p {vdd} 2671200.0p {vdd} 2671300.0p 0
+ 2681100.0p 0 2681200.0p {vdd} 2691100.0p {vdd} 2691200.0p 0
+ 2701000.0p 0 2701100.0p {vdd} 2711000.0p {vdd} 2711100.0p 0
+ 2720900.0p 0 2721000.0p {vdd} 2730900.0p {vdd} 2731000.0p 0
+ 2740800.0p 0 2740900.0p {vdd} 2750800.0p {vdd} 2750900.0p 0
+ 2760700.0p 0 2760800.0p {vdd} 2770700.0p {vdd} 2770800.0p 0
+ 2780600.0p 0 2780700.0p {vdd} 2790600.0p {vdd} 2790700.0p 0
+ 2800500.0p 0 2800600.0p {vdd} 2810500.0p {vdd} 2810600.0p 0
+ 2820400.0p 0 2820500.0p {vdd} 2830400.0p {vdd} 2830500.0p 0
+ 2840300.0p 0 2840400.0p {vdd} 2850300.0p {vdd} 2850400.0p 0
+ 2860200.0p 0 2860300.0p {vdd} 2870200.0p {vdd} 2870300.0p 0
+ 2880100.0p 0 2880200.0p {vdd} 2890100.0p {vdd} 2890200.0p 0
+ 2900000.0p 0 2900100.0p {vdd} 2910000.0p {vdd} 2910100.0p 0
+ 2919900.0p 0 2920000.0p {vdd} 2929900.0p {vdd} 2930000.0p 0
+ 2939800.0p 0 2939900.0p {vdd} 2949800.0p {vdd} 2949900.0p 0
+ 2959700.0p 0 2959800.0p {vdd} 2969700.0p {vdd} 2969800.0p 0
+ 2979600.0p 0 2979700.0p {vdd} 2989600.0p {vdd} 2989700.0p 0)
* source impedance into the clock buffers
Rsr r0 r1 2k
Csr r1 0 50f
Rsf f0 f1 2k
Csf f1 0 50f
xbr r1 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xbf f1 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
xpfd ref fb up upb dn dnb pherr vddp 0 pfd
xarb ref fb q vdda 0 arb

* pump switch gates and logic inputs
Cu up 0 10f
Cub upb 0 10f
Cd dn 0 10f
Cdb dnb 0 10f
xql q 0 0 vdd vdd ql sky130_fd_sc_hd__buf_1
xpl pherr 0 0 vdd vdd pl sky130_fd_sc_hd__buf_1

* Tighten reltol and trtol, because edge times must be read to well under 1 ps (checked against a 5 ps maximum step).
* At ngspice's default tolerances arb_offset_ps read 39.8 / 37.0 / 22.6 ps (tt / ss / ff) instead of
* 11.65 / 18.90 / 7.94 ps, and min_pulse_ps 147.3 ps at ff instead of 164.3 ps. Either one alone moved
* arb_offset_ps at tt, to 10.05 ps (reltol only) or 17.7 ps (trtol only).
.option reltol=1e-4 trtol=1
.tran 1p 3002000.0p 0 100p
.control
save ref fb up dn q pherr vdd vp#branch va#branch
run
rusage tranpoints accept rejected traniter
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(ref) v(fb) v(up) v(dn)
let vd = v(vdd)[0]
let vh = vd / 2

* measure the skew sweep, one cycle a step
let n = 82
let sk = vector(n)
let uw = vector(n)
let dw = vector(n)
let qq = vector(n)
let pe = vector(n)
let tu = vector(n)
let td = vector(n)
let trr = vector(n)
let bad = 0
let k = 0
while k lt n
  let i = k + 2
  let m_a = -1
  let m_b = -1
  let m_c = -1
  let m_d = -1
  let m_e = -1
  let m_f = -1
  let m_q = -100
  let m_p = -100
  meas tran m_a when v(ref)=vh rise=$&i > /dev/null
  meas tran m_b when v(fb)=vh rise=$&i > /dev/null
  let w0 = m_a - 1e-9
  let w1 = m_b - 1e-9
  meas tran m_c when v(up)=vh rise=1 from=$&w0 > /dev/null
  meas tran m_d when v(dn)=vh rise=1 from=$&w1 > /dev/null
  meas tran m_e when v(up)=vh fall=1 from=$&m_c > /dev/null
  meas tran m_f when v(dn)=vh fall=1 from=$&m_d > /dev/null
  let w2 = m_a + 10e-9
  meas tran m_q find v(q) at=$&w2 > /dev/null
  meas tran m_p find v(pherr) at=$&w2 > /dev/null
  let bad = bad + (m_a lt 0) + (m_b lt 0) + (m_c lt 0) + (m_d lt 0) + (m_e lt 0) + (m_f lt 0) + ((m_q + 50) lt 0) + ((m_p + 50) lt 0)
  let sk[k] = (m_b - m_a) * 1e12
  let uw[k] = (m_e - m_c) * 1e12
  let dw[k] = (m_f - m_d) * 1e12
  let tu[k] = (m_c - m_a) * 1e12
  let td[k] = (m_d - m_b) * 1e12
  let qq[k] = m_q gt vh
  let pe[k] = m_p gt vh
  let trr[k] = m_a
  let k = k + 1
end
if bad gt 0
  echo "Error: $&bad sweep cycles left an edge unmeasured"
end
let df = uw - dw

* find the balance point, first sign change of up width - dn width
let bal = 1e6
let rp = 1e6
let psk = 1e6
let kb = 0
let k = 0
while k lt n - 1
  if (df[k] le 0) * (df[k+1] gt 0) * (bal gt 1e5) gt 0
    let f = (0 - df[k]) / (df[k+1] - df[k])
    let bal = sk[k] + f * (sk[k+1] - sk[k])
    let rp = (uw[k] + dw[k]) / 2 + f * ((uw[k+1] + dw[k+1]) / 2 - (uw[k] + dw[k]) / 2)
    let psk = (tu[k] - td[k]) + f * ((tu[k+1] - td[k+1]) - (tu[k] - td[k]))
    let kb = k
  end
  let k = k + 1
end
* Void the run when no balance is found, because every figure below would rest on the 1e6 default.
if bal gt 1e5
  echo "Error: no balance point in the skew sweep"
end

* count arbiter changes, q = 1 where fb leads
let nfl = 0
let fl = 1e6
let k = 0
while k lt n - 1
  if qq[k] ne qq[k+1]
    let nfl = nfl + 1
    let fl = (sk[k] + sk[k+1]) / 2
  end
  let k = k + 1
end
if (qq[0] lt 0.5) + (qq[n-1] gt 0.5) gt 0
  echo "Error: arbiter polarity, q must be 1 with fb leading"
end
if fl gt 1e5
  echo "Error: the arbiter never changed over the skew sweep"
end
let mp = vecmin(uw)
if vecmin(dw) lt mp
  let mp = vecmin(dw)
end
let pbal = vecmax(pe)

* fit a straight line to up width - dn width
let ms = mean(sk)
let md = mean(df)
let gain = mean((sk - ms) * (df - md)) / mean((sk - ms) * (sk - ms))
let lin = vecmax(abs(df - md - gain * (sk - ms)))

* measure power over 20 cycles around balance
let ka = kb - 10
let kc = kb + 10
let pa = trr[ka]
let pb = trr[kc]
meas tran m_ip avg i(vp) from=$&pa to=$&pb > /dev/null
meas tran m_ia avg i(va) from=$&pa to=$&pb > /dev/null
let ppfd = -m_ip * vd * 1e6
let parb = -m_ia * vd * 1e6

* measure frequency detection
meas tran m_uf avg v(up) from=1722000.0p to=1882000.0p > /dev/null
meas tran m_df avg v(dn) from=1722000.0p to=1882000.0p > /dev/null
meas tran m_us avg v(up) from=1922000.0p to=2082000.0p > /dev/null
meas tran m_ds avg v(dn) from=1922000.0p to=2082000.0p > /dev/null
let fdf = (m_uf - m_df) / vd
let fds = (m_us - m_ds) / vd

* measure the phase flag sweep, lag then lead
let np = 21
let lagsk = vector(np)
let lagpe = vector(np)
let leadsk = vector(np)
let leadpe = vector(np)
let bad = 0
let k = 0
while k lt 2 * np
  let i = 107 + k + 2 * (k ge np)
  let m_a = -1
  let m_b = -1
  let m_p = -100
  meas tran m_a when v(ref)=vh rise=$&i > /dev/null
  let w0 = m_a - 3e-9
  meas tran m_b when v(fb)=vh rise=1 from=$&w0 > /dev/null
  let w2 = m_a + 10e-9
  meas tran m_p find v(pherr) at=$&w2 > /dev/null
  let bad = bad + (m_a lt 0) + (m_b lt 0) + ((m_p + 50) lt 0)
  if k lt np
    let lagsk[k] = (m_b - m_a) * 1e12
    let lagpe[k] = m_p gt vh
  else
    let j = k - np
    let leadsk[j] = (m_b - m_a) * 1e12
    let leadpe[j] = m_p gt vh
  end
  let k = k + 1
end

* check the flag clears on the balanced cycle after each flagged stretch
let nclr = 0
foreach cyc 106 129
  let m_a = -1
  let m_p = -100
  meas tran m_a when v(ref)=vh rise=$cyc > /dev/null
  let w2 = m_a + 10e-9
  meas tran m_p find v(pherr) at=$&w2 > /dev/null
  let bad = bad + (m_a lt 0) + ((m_p + 50) lt 0)
  let nclr = nclr + (m_p lt vh)
end
if bad gt 0
  echo "Error: $&bad phase flag cycles left an edge unmeasured"
end
if nclr lt 2
  echo "Error: pherr stayed high on a balanced cycle after a flagged one"
end

* find each threshold, the first change of pherr
let thlag = 1e6
let thlead = 1e6
let nlag = 0
let nlead = 0
let k = 0
while k lt np - 1
  if lagpe[k] ne lagpe[k+1]
    let nlag = nlag + 1
    let thlag = (lagsk[k] + lagsk[k+1]) / 2
  end
  if leadpe[k] ne leadpe[k+1]
    let nlead = nlead + 1
    let thlead = (leadsk[k] + leadsk[k+1]) / 2
  end
  let k = k + 1
end
if (lagpe[0] gt 0.5) + (lagpe[np-1] lt 0.5) + (leadpe[0] gt 0.5) + (leadpe[np-1] lt 0.5) gt 0
  echo "Error: pherr not low at 0.4 ns and high at 2.4 ns of skew"
end
if (nlag ne 1) + (nlead ne 1) gt 0
  echo "Error: pherr changed $&nlag times with ref ahead and $&nlead times with fb ahead, not once each"
end
let thmin = thlag
if abs(thlead) lt thmin
  let thmin = abs(thlead)
end
let thmax = thlag
if abs(thlead) gt thmax
  let thmax = abs(thlead)
end

let arbo = fl - bal
echo "reset_pulse_ps = $&rp"
echo "min_pulse_ps = $&mp"
echo "pfd_balance_ps = $&bal"
echo "pfd_path_skew_ps = $&psk"
echo "pfd_gain = $&gain"
echo "pfd_lin_err_ps = $&lin"
echo "arb_flip_ps = $&fl"
echo "arb_offset_ps = $&arbo"
echo "arb_flips = $&nfl"
echo "fd_fast = $&fdf"
echo "fd_slow = $&fds"
echo "pherr_in_sweep = $&pbal"
echo "pherr_clears = $&nclr"
echo "pherr_lag_threshold_ps = $&thlag"
echo "pherr_lead_threshold_ps = $&thlead"
echo "pherr_threshold_ps = $&thmin"
echo "pherr_threshold_max_ps = $&thmax"
echo "power_pfd_uw = $&ppfd"
echo "power_arb_uw = $&parb"
.endc
.end
