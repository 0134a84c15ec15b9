# delay_l sweep of the pulse generators on generated and extracted layouts

Made by `make pulse-sweep` at commit `9864bdc` (flow/margin.mk, flow/margin.py sweep-report); do not edit.
CI does not make it again (too long) and does not check its figures: reports/unmet.md lists it.  Each row: the
generator built with `--set delay_l=L`, Magic-extracted, LVS-clean against the CDL resolved with that L, then
flow/pulse.py over tt/ss/ff/sf/fs x -40/27/125 C x 1.60/1.80/1.95 V (rated and light load, both CLK edges,
CLK slews 50 ps and the rated slew) with the generator's first margin latch, also extracted.
Model set: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0).

## rebank_dpgen_1

dpgen=rebank_dpgen_1 plat=rebank_plat_1 rated load=2 x rebank_plat_1 + 2.0 fF, CLK slew 50/200 ps, CLK phase 3000 ps; parasitics: dpgen as given (extracted), plat as given (extracted)

| delay_l (um) | sites | generator run (s) | pulse width range (ps) | smallest margin (ps) | at | lowest ratio | verdict |
|---|---|---|---|---|---|---|---|
| 0.5 | 14 | 162 | 230..786 | 115 | ff 125C 1.95V rated-load CLK fall edge | 2.00 | PASS |
| 0.6 | 14 | 161 | 272..939 | 170 | ff -40C 1.95V rated-load CLK fall edge | 2.00 | PASS |
| 0.7 | 14 | 218 | 304..1053 | 190 | ff -40C 1.95V rated-load CLK fall edge | 2.67 | PASS |
| 0.8 | 14 | 214 | 338..1171 | 211 | ff -40C 1.95V rated-load CLK fall edge | 2.67 | PASS |
| 1.0 | 14 | 160 | 425..1743 | 319 | ff -40C 1.95V rated-load CLK rise edge | 4.00 | PASS |

P pulse width (ps, 50 %) at the rated load, min..max over 1.60/1.80/1.95 V, both CLK edges and CLK slews 50/200 ps:

| corner | T (C) | delay_l 0.5 | delay_l 0.6 | delay_l 0.7 | delay_l 0.8 | delay_l 1.0 |
|---|---|---|---|---|---|---|
| tt | -40 | 287..635 | 336..754 | 371..851 | 397..950 | 499..1427 |
| tt | 27 | 297..575 | 349..678 | 391..767 | 435..861 | 596..1295 |
| tt | 125 | 308..599 | 361..664 | 407..742 | 454..806 | 668..1144 |
| ss | -40 | 342..777 | 393..933 | 426..1047 | 467..1166 | 584..1741 |
| ss | 27 | 355..708 | 422..841 | 469..948 | 519..1060 | 718..1583 |
| ss | 125 | 378..744 | 445..816 | 496..907 | 550..984 | 801..1400 |
| ff | -40 | 230..511 | 272..603 | 304..684 | 338..768 | 425..1164 |
| ff | 27 | 234..462 | 278..540 | 314..614 | 352..693 | 497..1055 |
| ff | 125 | 230..474 | 277..530 | 318..603 | 360..658 | 552..930 |
| sf | -40 | 270..687 | 322..822 | 357..919 | 395..1019 | 503..1542 |
| sf | 27 | 277..602 | 332..702 | 372..791 | 415..883 | 601..1341 |
| sf | 125 | 285..627 | 340..687 | 384..764 | 429..821 | 642..1140 |
| fs | -40 | 295..585 | 328..688 | 365..779 | 396..873 | 492..1293 |
| fs | 27 | 310..563 | 360..652 | 402..738 | 446..829 | 592..1228 |
| fs | 125 | 329..572 | 380..638 | 426..710 | 474..778 | 674..1134 |

## rebank_dpgen_2

dpgen=rebank_dpgen_2 plat=rebank_plat_2 rated load=4 x rebank_plat_2 + 4.0 fF, CLK slew 50/200 ps, CLK phase 3000 ps; parasitics: dpgen as given (extracted), plat as given (extracted)

| delay_l (um) | sites | generator run (s) | pulse width range (ps) | smallest margin (ps) | at | lowest ratio | verdict |
|---|---|---|---|---|---|---|---|
| 0.5 | 16 | 231 | 232..936 | nan | tt -40C 1.60V rated-load CLK rise edge | 1.60 | FAIL pulse-does-not-end-before-next-edge |
| 0.6 | 16 | 314 | 310..1121 | nan | ss -40C 1.60V rated-load CLK rise edge | 1.60 | FAIL pulse-does-not-end-before-next-edge |
| 0.7 | 16 | 303 | 367..1299 | 261 | fs -40C 1.95V rated-load CLK rise edge | 2.67 | PASS |
| 0.8 | 16 | 306 | 397..1434 | 297 | ff -40C 1.95V rated-load CLK rise edge | 2.67 | PASS |
| 1.0 | 17 | 187 | 462..1628 | 347 | ff -40C 1.95V light-load CLK fall edge | 4.00 | PASS |

P pulse width (ps, 50 %) at the rated load, min..max over 1.60/1.80/1.95 V, both CLK edges and CLK slews 50/200 ps:

| corner | T (C) | delay_l 0.5 | delay_l 0.6 | delay_l 0.7 | delay_l 0.8 | delay_l 1.0 |
|---|---|---|---|---|---|---|
| tt | -40 | 306..765 | 386..906 | 435..1053 | 469..1167 | 565..1329 |
| tt | 27 | 315..692 | 402..815 | 486..947 | 533..1054 | 605..1214 |
| tt | 125 | 325..684 | 416..785 | 500..845 | 551..933 | 631..1149 |
| ss | -40 | 337..919 | 461..1121 | 502..1299 | 543..1434 | 669..1628 |
| ss | 27 | 343..837 | 484..1017 | 583..1172 | 639..1300 | 722..1495 |
| ss | 125 | 370..807 | 512..938 | 609..1052 | 669..1161 | 760..1408 |
| ff | -40 | 249..618 | 310..719 | 367..847 | 397..944 | 467..1076 |
| ff | 27 | 250..554 | 316..642 | 394..757 | 438..848 | 495..980 |
| ff | 125 | 232..552 | 312..636 | 396..684 | 444..746 | 511..940 |
| sf | -40 | 274..812 | 358..992 | 444..1162 | 476..1278 | 548..1419 |
| sf | 27 | 255..725 | 373..849 | 471..997 | 518..1103 | 585..1246 |
| sf | 125 | 279..752 | 386..838 | 477..876 | 527..946 | 607..1176 |
| fs | -40 | 270..699 | 357..813 | 418..947 | 455..1053 | 568..1219 |
| fs | 27 | 338..671 | 416..773 | 492..895 | 542..997 | 616..1165 |
| fs | 125 | 353..633 | 439..729 | 516..836 | 570..928 | 649..1113 |
