* ------------------------------------------------------------------------------
* taps.sp   Divider taps tp and tn for the master, on with men
* ------------------------------------------------------------------------------
* Every resistor is one 20 kOhm unit, so the ratios hold whatever the sheet and
* head resistance do. The arms are 89.5 units each and the middle is one unit,
* built as four strings of four, so tp - tn = vdd / 180 about vdd / 2. The middle
* sets beta alone, and its 16 units keep its sigma near 0.2 %.

.subckt taps tp tn men vdd vss

* men inverter
xinvp   menb   men    vdd    vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, drives gates only
xinvn   menb   men    vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply switches
* Both are sized near 1.4 kOhm, so together they take under 0.1 % off tp - tn and
* their difference moves the mean by well under 1 mV. The PMOS is 1 um long to
* keep its leakage out of the off current.
xswp    upper  menb   vdd    vdd   sky130_fd_pr__pfet_01v8      w=12   l=1   ad=3.48   as=3.48   pd=24.58 ps=24.58
xswn    lower  men    vss    vss   sky130_fd_pr__nfet_01v8      w=1.5  l=0.5 ad=0.435  as=0.435  pd=3.58 ps=3.58

* off clamp
* With men low both switches are open and the clamp holds the whole divider at vss.
xclamp  upper  menb   vss    vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper arm, 89 units and a parallel pair
xru1    upper  u1     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5  $ 20 kOhm unit, 3.6 MOhm in all for 0.5 uA at 1.8 V
xru2    u1     u2     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru3    u2     u3     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru4    u3     u4     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru5    u4     u5     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru6    u5     u6     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru7    u6     u7     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru8    u7     u8     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru9    u8     u9     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru10   u9     u10    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru11   u10    u11    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru12   u11    u12    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru13   u12    u13    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru14   u13    u14    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru15   u14    u15    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru16   u15    u16    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru17   u16    u17    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru18   u17    u18    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru19   u18    u19    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru20   u19    u20    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru21   u20    u21    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru22   u21    u22    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru23   u22    u23    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru24   u23    u24    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru25   u24    u25    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru26   u25    u26    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru27   u26    u27    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru28   u27    u28    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru29   u28    u29    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru30   u29    u30    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru31   u30    u31    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru32   u31    u32    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru33   u32    u33    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru34   u33    u34    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru35   u34    u35    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru36   u35    u36    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru37   u36    u37    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru38   u37    u38    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru39   u38    u39    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru40   u39    u40    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru41   u40    u41    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru42   u41    u42    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru43   u42    u43    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru44   u43    u44    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru45   u44    u45    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru46   u45    u46    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru47   u46    u47    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru48   u47    u48    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru49   u48    u49    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru50   u49    u50    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru51   u50    u51    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru52   u51    u52    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru53   u52    u53    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru54   u53    u54    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru55   u54    u55    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru56   u55    u56    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru57   u56    u57    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru58   u57    u58    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru59   u58    u59    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru60   u59    u60    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru61   u60    u61    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru62   u61    u62    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru63   u62    u63    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru64   u63    u64    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru65   u64    u65    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru66   u65    u66    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru67   u66    u67    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru68   u67    u68    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru69   u68    u69    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru70   u69    u70    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru71   u70    u71    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru72   u71    u72    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru73   u72    u73    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru74   u73    u74    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru75   u74    u75    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru76   u75    u76    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru77   u76    u77    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru78   u77    u78    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru79   u78    u79    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru80   u79    u80    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru81   u80    u81    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru82   u81    u82    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru83   u82    u83    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru84   u83    u84    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru85   u84    u85    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru86   u85    u86    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru87   u86    u87    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru88   u87    u88    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xru89   u88    u89    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xruh1   u89    tp     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5  $ half unit
xruh2   u89    tp     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5

* middle, four strings of four
xrm1_1   tp     m1_1   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5  $ one unit in all, 16 units for matching
xrm1_2   m1_1   m1_2   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm1_3   m1_2   m1_3   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm1_4   m1_3   tn     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm2_1   tp     m2_1   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm2_2   m2_1   m2_2   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm2_3   m2_2   m2_3   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm2_4   m2_3   tn     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm3_1   tp     m3_1   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm3_2   m3_1   m3_2   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm3_3   m3_2   m3_3   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm3_4   m3_3   tn     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm4_1   tp     m4_1   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm4_2   m4_1   m4_2   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm4_3   m4_2   m4_3   vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrm4_4   m4_3   tn     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5

* lower arm, a parallel pair and 89 units
xrlh1   tn     l1     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5  $ half unit
xrlh2   tn     l1     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl1    l1     l2     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl2    l2     l3     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl3    l3     l4     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl4    l4     l5     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl5    l5     l6     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl6    l6     l7     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl7    l7     l8     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl8    l8     l9     vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl9    l9     l10    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl10   l10    l11    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl11   l11    l12    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl12   l12    l13    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl13   l13    l14    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl14   l14    l15    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl15   l15    l16    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl16   l16    l17    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl17   l17    l18    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl18   l18    l19    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl19   l19    l20    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl20   l20    l21    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl21   l21    l22    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl22   l22    l23    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl23   l23    l24    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl24   l24    l25    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl25   l25    l26    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl26   l26    l27    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl27   l27    l28    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl28   l28    l29    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl29   l29    l30    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl30   l30    l31    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl31   l31    l32    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl32   l32    l33    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl33   l33    l34    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl34   l34    l35    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl35   l35    l36    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl36   l36    l37    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl37   l37    l38    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl38   l38    l39    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl39   l39    l40    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl40   l40    l41    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl41   l41    l42    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl42   l42    l43    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl43   l43    l44    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl44   l44    l45    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl45   l45    l46    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl46   l46    l47    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl47   l47    l48    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl48   l48    l49    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl49   l49    l50    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl50   l50    l51    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl51   l51    l52    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl52   l52    l53    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl53   l53    l54    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl54   l54    l55    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl55   l55    l56    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl56   l56    l57    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl57   l57    l58    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl58   l58    l59    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl59   l59    l60    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl60   l60    l61    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl61   l61    l62    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl62   l62    l63    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl63   l63    l64    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl64   l64    l65    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl65   l65    l66    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl66   l66    l67    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl67   l67    l68    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl68   l68    l69    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl69   l69    l70    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl70   l70    l71    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl71   l71    l72    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl72   l72    l73    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl73   l73    l74    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl74   l74    l75    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl75   l75    l76    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl76   l76    l77    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl77   l77    l78    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl78   l78    l79    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl79   l79    l80    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl80   l80    l81    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl81   l81    l82    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl82   l82    l83    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl83   l83    l84    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl84   l84    l85    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl85   l85    l86    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl86   l86    l87    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl87   l87    l88    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl88   l88    l89    vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5
xrl89   l89    lower  vss    sky130_fd_pr__res_high_po    w=0.35 l=20.5

.ends taps
