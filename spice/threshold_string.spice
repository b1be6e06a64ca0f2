* ---------------------------------------------------------------------------
* threshold_string.spice
* Reference string for the comparator thresholds
* ---------------------------------------------------------------------------

.subckt threshold_string VREFP VREFN R11 R12 R13 R14 R15 R16 R17 VSS

* ---------------------------------------------------------------------------
* Resistor string
* ---------------------------------------------------------------------------
* The seven threshold taps sit on six middle units of four segments, between
* two end sections of 52 segments each, so the tap step is 4/128 of the rail
* difference, 0.8750 times the ladder's 1/28. The gates of seven
* preamplifiers hold the summer gain 12 % to 13 % below 1/4 at every
* corner, and the step follows it so that the trip points at the input land
* on their nominal values. Each segment is a separate 1 x 4 um instance so
* that mismatch is drawn per segment.

* Lower end
XRL1      VREFN     low1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL2      low1      low2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL3      low2      low3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL4      low3      low4      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL5      low4      low5      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL6      low5      low6      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL7      low6      low7      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL8      low7      low8      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL9      low8      low9      VSS sky130_fd_pr__res_high_po w=1 l=4
XRL10     low9      low10     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL11     low10     low11     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL12     low11     low12     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL13     low12     low13     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL14     low13     low14     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL15     low14     low15     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL16     low15     low16     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL17     low16     low17     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL18     low17     low18     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL19     low18     low19     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL20     low19     low20     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL21     low20     low21     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL22     low21     low22     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL23     low22     low23     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL24     low23     low24     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL25     low24     low25     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL26     low25     low26     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL27     low26     low27     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL28     low27     low28     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL29     low28     low29     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL30     low29     low30     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL31     low30     low31     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL32     low31     low32     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL33     low32     low33     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL34     low33     low34     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL35     low34     low35     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL36     low35     low36     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL37     low36     low37     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL38     low37     low38     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL39     low38     low39     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL40     low39     low40     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL41     low40     low41     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL42     low41     low42     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL43     low42     low43     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL44     low43     low44     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL45     low44     low45     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL46     low45     low46     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL47     low46     low47     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL48     low47     low48     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL49     low48     low49     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL50     low49     low50     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL51     low50     low51     VSS sky130_fd_pr__res_high_po w=1 l=4
XRL52     low51     R11       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 1, R11 to R12
XRM1_1    R11       u1s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM1_2    u1s1      u1s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM1_3    u1s2      u1s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM1_4    u1s3      R12       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 2, R12 to R13
XRM2_1    R12       u2s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM2_2    u2s1      u2s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM2_3    u2s2      u2s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM2_4    u2s3      R13       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 3, R13 to R14
XRM3_1    R13       u3s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM3_2    u3s1      u3s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM3_3    u3s2      u3s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM3_4    u3s3      R14       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 4, R14 to R15
XRM4_1    R14       u4s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM4_2    u4s1      u4s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM4_3    u4s2      u4s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM4_4    u4s3      R15       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 5, R15 to R16
XRM5_1    R15       u5s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM5_2    u5s1      u5s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM5_3    u5s2      u5s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM5_4    u5s3      R16       VSS sky130_fd_pr__res_high_po w=1 l=4

* Unit 6, R16 to R17
XRM6_1    R16       u6s1      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM6_2    u6s1      u6s2      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM6_3    u6s2      u6s3      VSS sky130_fd_pr__res_high_po w=1 l=4
XRM6_4    u6s3      R17       VSS sky130_fd_pr__res_high_po w=1 l=4

* Upper end
XRH1      R17       high1     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH2      high1     high2     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH3      high2     high3     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH4      high3     high4     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH5      high4     high5     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH6      high5     high6     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH7      high6     high7     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH8      high7     high8     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH9      high8     high9     VSS sky130_fd_pr__res_high_po w=1 l=4
XRH10     high9     high10    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH11     high10    high11    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH12     high11    high12    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH13     high12    high13    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH14     high13    high14    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH15     high14    high15    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH16     high15    high16    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH17     high16    high17    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH18     high17    high18    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH19     high18    high19    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH20     high19    high20    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH21     high20    high21    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH22     high21    high22    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH23     high22    high23    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH24     high23    high24    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH25     high24    high25    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH26     high25    high26    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH27     high26    high27    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH28     high27    high28    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH29     high28    high29    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH30     high29    high30    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH31     high30    high31    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH32     high31    high32    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH33     high32    high33    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH34     high33    high34    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH35     high34    high35    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH36     high35    high36    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH37     high36    high37    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH38     high37    high38    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH39     high38    high39    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH40     high39    high40    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH41     high40    high41    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH42     high41    high42    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH43     high42    high43    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH44     high43    high44    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH45     high44    high45    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH46     high45    high46    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH47     high46    high47    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH48     high47    high48    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH49     high48    high49    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH50     high49    high50    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH51     high50    high51    VSS sky130_fd_pr__res_high_po w=1 l=4
XRH52     high51    VREFP     VSS sky130_fd_pr__res_high_po w=1 l=4

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* Each tap runs to the reference inputs of two comparators along the flash.
Cw_r11 R11 VSS 15f
Cw_r12 R12 VSS 15f
Cw_r13 R13 VSS 15f
Cw_r14 R14 VSS 15f
Cw_r15 R15 VSS 15f
Cw_r16 R16 VSS 15f
Cw_r17 R17 VSS 15f

.ends threshold_string
