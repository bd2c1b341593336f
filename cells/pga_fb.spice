*-------------------------------------------------------------------------------
* pga_fb.spice         PGA feedback string and tap switches
*-------------------------------------------------------------------------------
* Written by cells/pga_fb.py. Change the script, not this file.
.subckt pga_fb VDD VSS IN OUT INN S0 S1 S2 S3 S4 S5 S6 S7
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7

* ---- tap switches -----------------------------------------------------------
* The switches sit at the virtual ground, where their on-resistance (2.8 kOhm
* at tt, NMOS half only at VCM) sets no gain error. Small devices keep the INN
* load from this side at 0.14 pF.
XMN0  T0    S0   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 0, 202 units from IN
XMP0  T0    SB0  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN1  T1    S1   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 1, 167 units from IN
XMP1  T1    SB1  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN2  T2    S2   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 2, 135 units from IN
XMP2  T2    SB2  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN3  T3    S3   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 3, 106 units from IN
XMP3  T3    SB3  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN4  T4    S4   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 4, 81 units from IN
XMP4  T4    SB4  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN5  T5    S5   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 5, 61 units from IN
XMP5  T5    SB5  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN6  T6    S6   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 6, 45 units from IN
XMP6  T6    SB6  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMN7  T7    S7   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; code 7, 33 units from IN
XMP7  T7    SB7  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- string -----------------------------------------------------------------
* 404 units of 98.9 Ohm (w=4u l=1.255u with heads, 260 Ohm/sq), gain (404-n)/n
XR1    IN    N1    VSS  rppd  w=4u  l=1.255u  b=0
XR2    N1    N2    VSS  rppd  w=4u  l=1.255u  b=0
XR3    N2    N3    VSS  rppd  w=4u  l=1.255u  b=0
XR4    N3    N4    VSS  rppd  w=4u  l=1.255u  b=0
XR5    N4    N5    VSS  rppd  w=4u  l=1.255u  b=0
XR6    N5    N6    VSS  rppd  w=4u  l=1.255u  b=0
XR7    N6    N7    VSS  rppd  w=4u  l=1.255u  b=0
XR8    N7    N8    VSS  rppd  w=4u  l=1.255u  b=0
XR9    N8    N9    VSS  rppd  w=4u  l=1.255u  b=0
XR10   N9    N10   VSS  rppd  w=4u  l=1.255u  b=0
XR11   N10   N11   VSS  rppd  w=4u  l=1.255u  b=0
XR12   N11   N12   VSS  rppd  w=4u  l=1.255u  b=0
XR13   N12   N13   VSS  rppd  w=4u  l=1.255u  b=0
XR14   N13   N14   VSS  rppd  w=4u  l=1.255u  b=0
XR15   N14   N15   VSS  rppd  w=4u  l=1.255u  b=0
XR16   N15   N16   VSS  rppd  w=4u  l=1.255u  b=0
XR17   N16   N17   VSS  rppd  w=4u  l=1.255u  b=0
XR18   N17   N18   VSS  rppd  w=4u  l=1.255u  b=0
XR19   N18   N19   VSS  rppd  w=4u  l=1.255u  b=0
XR20   N19   N20   VSS  rppd  w=4u  l=1.255u  b=0
XR21   N20   N21   VSS  rppd  w=4u  l=1.255u  b=0
XR22   N21   N22   VSS  rppd  w=4u  l=1.255u  b=0
XR23   N22   N23   VSS  rppd  w=4u  l=1.255u  b=0
XR24   N23   N24   VSS  rppd  w=4u  l=1.255u  b=0
XR25   N24   N25   VSS  rppd  w=4u  l=1.255u  b=0
XR26   N25   N26   VSS  rppd  w=4u  l=1.255u  b=0
XR27   N26   N27   VSS  rppd  w=4u  l=1.255u  b=0
XR28   N27   N28   VSS  rppd  w=4u  l=1.255u  b=0
XR29   N28   N29   VSS  rppd  w=4u  l=1.255u  b=0
XR30   N29   N30   VSS  rppd  w=4u  l=1.255u  b=0
XR31   N30   N31   VSS  rppd  w=4u  l=1.255u  b=0
XR32   N31   N32   VSS  rppd  w=4u  l=1.255u  b=0
XR33   N32   T7    VSS  rppd  w=4u  l=1.255u  b=0
XR34   T7    N34   VSS  rppd  w=4u  l=1.255u  b=0
XR35   N34   N35   VSS  rppd  w=4u  l=1.255u  b=0
XR36   N35   N36   VSS  rppd  w=4u  l=1.255u  b=0
XR37   N36   N37   VSS  rppd  w=4u  l=1.255u  b=0
XR38   N37   N38   VSS  rppd  w=4u  l=1.255u  b=0
XR39   N38   N39   VSS  rppd  w=4u  l=1.255u  b=0
XR40   N39   N40   VSS  rppd  w=4u  l=1.255u  b=0
XR41   N40   N41   VSS  rppd  w=4u  l=1.255u  b=0
XR42   N41   N42   VSS  rppd  w=4u  l=1.255u  b=0
XR43   N42   N43   VSS  rppd  w=4u  l=1.255u  b=0
XR44   N43   N44   VSS  rppd  w=4u  l=1.255u  b=0
XR45   N44   T6    VSS  rppd  w=4u  l=1.255u  b=0
XR46   T6    N46   VSS  rppd  w=4u  l=1.255u  b=0
XR47   N46   N47   VSS  rppd  w=4u  l=1.255u  b=0
XR48   N47   N48   VSS  rppd  w=4u  l=1.255u  b=0
XR49   N48   N49   VSS  rppd  w=4u  l=1.255u  b=0
XR50   N49   N50   VSS  rppd  w=4u  l=1.255u  b=0
XR51   N50   N51   VSS  rppd  w=4u  l=1.255u  b=0
XR52   N51   N52   VSS  rppd  w=4u  l=1.255u  b=0
XR53   N52   N53   VSS  rppd  w=4u  l=1.255u  b=0
XR54   N53   N54   VSS  rppd  w=4u  l=1.255u  b=0
XR55   N54   N55   VSS  rppd  w=4u  l=1.255u  b=0
XR56   N55   N56   VSS  rppd  w=4u  l=1.255u  b=0
XR57   N56   N57   VSS  rppd  w=4u  l=1.255u  b=0
XR58   N57   N58   VSS  rppd  w=4u  l=1.255u  b=0
XR59   N58   N59   VSS  rppd  w=4u  l=1.255u  b=0
XR60   N59   N60   VSS  rppd  w=4u  l=1.255u  b=0
XR61   N60   T5    VSS  rppd  w=4u  l=1.255u  b=0
XR62   T5    N62   VSS  rppd  w=4u  l=1.255u  b=0
XR63   N62   N63   VSS  rppd  w=4u  l=1.255u  b=0
XR64   N63   N64   VSS  rppd  w=4u  l=1.255u  b=0
XR65   N64   N65   VSS  rppd  w=4u  l=1.255u  b=0
XR66   N65   N66   VSS  rppd  w=4u  l=1.255u  b=0
XR67   N66   N67   VSS  rppd  w=4u  l=1.255u  b=0
XR68   N67   N68   VSS  rppd  w=4u  l=1.255u  b=0
XR69   N68   N69   VSS  rppd  w=4u  l=1.255u  b=0
XR70   N69   N70   VSS  rppd  w=4u  l=1.255u  b=0
XR71   N70   N71   VSS  rppd  w=4u  l=1.255u  b=0
XR72   N71   N72   VSS  rppd  w=4u  l=1.255u  b=0
XR73   N72   N73   VSS  rppd  w=4u  l=1.255u  b=0
XR74   N73   N74   VSS  rppd  w=4u  l=1.255u  b=0
XR75   N74   N75   VSS  rppd  w=4u  l=1.255u  b=0
XR76   N75   N76   VSS  rppd  w=4u  l=1.255u  b=0
XR77   N76   N77   VSS  rppd  w=4u  l=1.255u  b=0
XR78   N77   N78   VSS  rppd  w=4u  l=1.255u  b=0
XR79   N78   N79   VSS  rppd  w=4u  l=1.255u  b=0
XR80   N79   N80   VSS  rppd  w=4u  l=1.255u  b=0
XR81   N80   T4    VSS  rppd  w=4u  l=1.255u  b=0
XR82   T4    N82   VSS  rppd  w=4u  l=1.255u  b=0
XR83   N82   N83   VSS  rppd  w=4u  l=1.255u  b=0
XR84   N83   N84   VSS  rppd  w=4u  l=1.255u  b=0
XR85   N84   N85   VSS  rppd  w=4u  l=1.255u  b=0
XR86   N85   N86   VSS  rppd  w=4u  l=1.255u  b=0
XR87   N86   N87   VSS  rppd  w=4u  l=1.255u  b=0
XR88   N87   N88   VSS  rppd  w=4u  l=1.255u  b=0
XR89   N88   N89   VSS  rppd  w=4u  l=1.255u  b=0
XR90   N89   N90   VSS  rppd  w=4u  l=1.255u  b=0
XR91   N90   N91   VSS  rppd  w=4u  l=1.255u  b=0
XR92   N91   N92   VSS  rppd  w=4u  l=1.255u  b=0
XR93   N92   N93   VSS  rppd  w=4u  l=1.255u  b=0
XR94   N93   N94   VSS  rppd  w=4u  l=1.255u  b=0
XR95   N94   N95   VSS  rppd  w=4u  l=1.255u  b=0
XR96   N95   N96   VSS  rppd  w=4u  l=1.255u  b=0
XR97   N96   N97   VSS  rppd  w=4u  l=1.255u  b=0
XR98   N97   N98   VSS  rppd  w=4u  l=1.255u  b=0
XR99   N98   N99   VSS  rppd  w=4u  l=1.255u  b=0
XR100  N99   N100  VSS  rppd  w=4u  l=1.255u  b=0
XR101  N100  N101  VSS  rppd  w=4u  l=1.255u  b=0
XR102  N101  N102  VSS  rppd  w=4u  l=1.255u  b=0
XR103  N102  N103  VSS  rppd  w=4u  l=1.255u  b=0
XR104  N103  N104  VSS  rppd  w=4u  l=1.255u  b=0
XR105  N104  N105  VSS  rppd  w=4u  l=1.255u  b=0
XR106  N105  T3    VSS  rppd  w=4u  l=1.255u  b=0
XR107  T3    N107  VSS  rppd  w=4u  l=1.255u  b=0
XR108  N107  N108  VSS  rppd  w=4u  l=1.255u  b=0
XR109  N108  N109  VSS  rppd  w=4u  l=1.255u  b=0
XR110  N109  N110  VSS  rppd  w=4u  l=1.255u  b=0
XR111  N110  N111  VSS  rppd  w=4u  l=1.255u  b=0
XR112  N111  N112  VSS  rppd  w=4u  l=1.255u  b=0
XR113  N112  N113  VSS  rppd  w=4u  l=1.255u  b=0
XR114  N113  N114  VSS  rppd  w=4u  l=1.255u  b=0
XR115  N114  N115  VSS  rppd  w=4u  l=1.255u  b=0
XR116  N115  N116  VSS  rppd  w=4u  l=1.255u  b=0
XR117  N116  N117  VSS  rppd  w=4u  l=1.255u  b=0
XR118  N117  N118  VSS  rppd  w=4u  l=1.255u  b=0
XR119  N118  N119  VSS  rppd  w=4u  l=1.255u  b=0
XR120  N119  N120  VSS  rppd  w=4u  l=1.255u  b=0
XR121  N120  N121  VSS  rppd  w=4u  l=1.255u  b=0
XR122  N121  N122  VSS  rppd  w=4u  l=1.255u  b=0
XR123  N122  N123  VSS  rppd  w=4u  l=1.255u  b=0
XR124  N123  N124  VSS  rppd  w=4u  l=1.255u  b=0
XR125  N124  N125  VSS  rppd  w=4u  l=1.255u  b=0
XR126  N125  N126  VSS  rppd  w=4u  l=1.255u  b=0
XR127  N126  N127  VSS  rppd  w=4u  l=1.255u  b=0
XR128  N127  N128  VSS  rppd  w=4u  l=1.255u  b=0
XR129  N128  N129  VSS  rppd  w=4u  l=1.255u  b=0
XR130  N129  N130  VSS  rppd  w=4u  l=1.255u  b=0
XR131  N130  N131  VSS  rppd  w=4u  l=1.255u  b=0
XR132  N131  N132  VSS  rppd  w=4u  l=1.255u  b=0
XR133  N132  N133  VSS  rppd  w=4u  l=1.255u  b=0
XR134  N133  N134  VSS  rppd  w=4u  l=1.255u  b=0
XR135  N134  T2    VSS  rppd  w=4u  l=1.255u  b=0
XR136  T2    N136  VSS  rppd  w=4u  l=1.255u  b=0
XR137  N136  N137  VSS  rppd  w=4u  l=1.255u  b=0
XR138  N137  N138  VSS  rppd  w=4u  l=1.255u  b=0
XR139  N138  N139  VSS  rppd  w=4u  l=1.255u  b=0
XR140  N139  N140  VSS  rppd  w=4u  l=1.255u  b=0
XR141  N140  N141  VSS  rppd  w=4u  l=1.255u  b=0
XR142  N141  N142  VSS  rppd  w=4u  l=1.255u  b=0
XR143  N142  N143  VSS  rppd  w=4u  l=1.255u  b=0
XR144  N143  N144  VSS  rppd  w=4u  l=1.255u  b=0
XR145  N144  N145  VSS  rppd  w=4u  l=1.255u  b=0
XR146  N145  N146  VSS  rppd  w=4u  l=1.255u  b=0
XR147  N146  N147  VSS  rppd  w=4u  l=1.255u  b=0
XR148  N147  N148  VSS  rppd  w=4u  l=1.255u  b=0
XR149  N148  N149  VSS  rppd  w=4u  l=1.255u  b=0
XR150  N149  N150  VSS  rppd  w=4u  l=1.255u  b=0
XR151  N150  N151  VSS  rppd  w=4u  l=1.255u  b=0
XR152  N151  N152  VSS  rppd  w=4u  l=1.255u  b=0
XR153  N152  N153  VSS  rppd  w=4u  l=1.255u  b=0
XR154  N153  N154  VSS  rppd  w=4u  l=1.255u  b=0
XR155  N154  N155  VSS  rppd  w=4u  l=1.255u  b=0
XR156  N155  N156  VSS  rppd  w=4u  l=1.255u  b=0
XR157  N156  N157  VSS  rppd  w=4u  l=1.255u  b=0
XR158  N157  N158  VSS  rppd  w=4u  l=1.255u  b=0
XR159  N158  N159  VSS  rppd  w=4u  l=1.255u  b=0
XR160  N159  N160  VSS  rppd  w=4u  l=1.255u  b=0
XR161  N160  N161  VSS  rppd  w=4u  l=1.255u  b=0
XR162  N161  N162  VSS  rppd  w=4u  l=1.255u  b=0
XR163  N162  N163  VSS  rppd  w=4u  l=1.255u  b=0
XR164  N163  N164  VSS  rppd  w=4u  l=1.255u  b=0
XR165  N164  N165  VSS  rppd  w=4u  l=1.255u  b=0
XR166  N165  N166  VSS  rppd  w=4u  l=1.255u  b=0
XR167  N166  T1    VSS  rppd  w=4u  l=1.255u  b=0
XR168  T1    N168  VSS  rppd  w=4u  l=1.255u  b=0
XR169  N168  N169  VSS  rppd  w=4u  l=1.255u  b=0
XR170  N169  N170  VSS  rppd  w=4u  l=1.255u  b=0
XR171  N170  N171  VSS  rppd  w=4u  l=1.255u  b=0
XR172  N171  N172  VSS  rppd  w=4u  l=1.255u  b=0
XR173  N172  N173  VSS  rppd  w=4u  l=1.255u  b=0
XR174  N173  N174  VSS  rppd  w=4u  l=1.255u  b=0
XR175  N174  N175  VSS  rppd  w=4u  l=1.255u  b=0
XR176  N175  N176  VSS  rppd  w=4u  l=1.255u  b=0
XR177  N176  N177  VSS  rppd  w=4u  l=1.255u  b=0
XR178  N177  N178  VSS  rppd  w=4u  l=1.255u  b=0
XR179  N178  N179  VSS  rppd  w=4u  l=1.255u  b=0
XR180  N179  N180  VSS  rppd  w=4u  l=1.255u  b=0
XR181  N180  N181  VSS  rppd  w=4u  l=1.255u  b=0
XR182  N181  N182  VSS  rppd  w=4u  l=1.255u  b=0
XR183  N182  N183  VSS  rppd  w=4u  l=1.255u  b=0
XR184  N183  N184  VSS  rppd  w=4u  l=1.255u  b=0
XR185  N184  N185  VSS  rppd  w=4u  l=1.255u  b=0
XR186  N185  N186  VSS  rppd  w=4u  l=1.255u  b=0
XR187  N186  N187  VSS  rppd  w=4u  l=1.255u  b=0
XR188  N187  N188  VSS  rppd  w=4u  l=1.255u  b=0
XR189  N188  N189  VSS  rppd  w=4u  l=1.255u  b=0
XR190  N189  N190  VSS  rppd  w=4u  l=1.255u  b=0
XR191  N190  N191  VSS  rppd  w=4u  l=1.255u  b=0
XR192  N191  N192  VSS  rppd  w=4u  l=1.255u  b=0
XR193  N192  N193  VSS  rppd  w=4u  l=1.255u  b=0
XR194  N193  N194  VSS  rppd  w=4u  l=1.255u  b=0
XR195  N194  N195  VSS  rppd  w=4u  l=1.255u  b=0
XR196  N195  N196  VSS  rppd  w=4u  l=1.255u  b=0
XR197  N196  N197  VSS  rppd  w=4u  l=1.255u  b=0
XR198  N197  N198  VSS  rppd  w=4u  l=1.255u  b=0
XR199  N198  N199  VSS  rppd  w=4u  l=1.255u  b=0
XR200  N199  N200  VSS  rppd  w=4u  l=1.255u  b=0
XR201  N200  N201  VSS  rppd  w=4u  l=1.255u  b=0
XR202  N201  T0    VSS  rppd  w=4u  l=1.255u  b=0
XR203  T0    N203  VSS  rppd  w=4u  l=1.255u  b=0
XR204  N203  N204  VSS  rppd  w=4u  l=1.255u  b=0
XR205  N204  N205  VSS  rppd  w=4u  l=1.255u  b=0
XR206  N205  N206  VSS  rppd  w=4u  l=1.255u  b=0
XR207  N206  N207  VSS  rppd  w=4u  l=1.255u  b=0
XR208  N207  N208  VSS  rppd  w=4u  l=1.255u  b=0
XR209  N208  N209  VSS  rppd  w=4u  l=1.255u  b=0
XR210  N209  N210  VSS  rppd  w=4u  l=1.255u  b=0
XR211  N210  N211  VSS  rppd  w=4u  l=1.255u  b=0
XR212  N211  N212  VSS  rppd  w=4u  l=1.255u  b=0
XR213  N212  N213  VSS  rppd  w=4u  l=1.255u  b=0
XR214  N213  N214  VSS  rppd  w=4u  l=1.255u  b=0
XR215  N214  N215  VSS  rppd  w=4u  l=1.255u  b=0
XR216  N215  N216  VSS  rppd  w=4u  l=1.255u  b=0
XR217  N216  N217  VSS  rppd  w=4u  l=1.255u  b=0
XR218  N217  N218  VSS  rppd  w=4u  l=1.255u  b=0
XR219  N218  N219  VSS  rppd  w=4u  l=1.255u  b=0
XR220  N219  N220  VSS  rppd  w=4u  l=1.255u  b=0
XR221  N220  N221  VSS  rppd  w=4u  l=1.255u  b=0
XR222  N221  N222  VSS  rppd  w=4u  l=1.255u  b=0
XR223  N222  N223  VSS  rppd  w=4u  l=1.255u  b=0
XR224  N223  N224  VSS  rppd  w=4u  l=1.255u  b=0
XR225  N224  N225  VSS  rppd  w=4u  l=1.255u  b=0
XR226  N225  N226  VSS  rppd  w=4u  l=1.255u  b=0
XR227  N226  N227  VSS  rppd  w=4u  l=1.255u  b=0
XR228  N227  N228  VSS  rppd  w=4u  l=1.255u  b=0
XR229  N228  N229  VSS  rppd  w=4u  l=1.255u  b=0
XR230  N229  N230  VSS  rppd  w=4u  l=1.255u  b=0
XR231  N230  N231  VSS  rppd  w=4u  l=1.255u  b=0
XR232  N231  N232  VSS  rppd  w=4u  l=1.255u  b=0
XR233  N232  N233  VSS  rppd  w=4u  l=1.255u  b=0
XR234  N233  N234  VSS  rppd  w=4u  l=1.255u  b=0
XR235  N234  N235  VSS  rppd  w=4u  l=1.255u  b=0
XR236  N235  N236  VSS  rppd  w=4u  l=1.255u  b=0
XR237  N236  N237  VSS  rppd  w=4u  l=1.255u  b=0
XR238  N237  N238  VSS  rppd  w=4u  l=1.255u  b=0
XR239  N238  N239  VSS  rppd  w=4u  l=1.255u  b=0
XR240  N239  N240  VSS  rppd  w=4u  l=1.255u  b=0
XR241  N240  N241  VSS  rppd  w=4u  l=1.255u  b=0
XR242  N241  N242  VSS  rppd  w=4u  l=1.255u  b=0
XR243  N242  N243  VSS  rppd  w=4u  l=1.255u  b=0
XR244  N243  N244  VSS  rppd  w=4u  l=1.255u  b=0
XR245  N244  N245  VSS  rppd  w=4u  l=1.255u  b=0
XR246  N245  N246  VSS  rppd  w=4u  l=1.255u  b=0
XR247  N246  N247  VSS  rppd  w=4u  l=1.255u  b=0
XR248  N247  N248  VSS  rppd  w=4u  l=1.255u  b=0
XR249  N248  N249  VSS  rppd  w=4u  l=1.255u  b=0
XR250  N249  N250  VSS  rppd  w=4u  l=1.255u  b=0
XR251  N250  N251  VSS  rppd  w=4u  l=1.255u  b=0
XR252  N251  N252  VSS  rppd  w=4u  l=1.255u  b=0
XR253  N252  N253  VSS  rppd  w=4u  l=1.255u  b=0
XR254  N253  N254  VSS  rppd  w=4u  l=1.255u  b=0
XR255  N254  N255  VSS  rppd  w=4u  l=1.255u  b=0
XR256  N255  N256  VSS  rppd  w=4u  l=1.255u  b=0
XR257  N256  N257  VSS  rppd  w=4u  l=1.255u  b=0
XR258  N257  N258  VSS  rppd  w=4u  l=1.255u  b=0
XR259  N258  N259  VSS  rppd  w=4u  l=1.255u  b=0
XR260  N259  N260  VSS  rppd  w=4u  l=1.255u  b=0
XR261  N260  N261  VSS  rppd  w=4u  l=1.255u  b=0
XR262  N261  N262  VSS  rppd  w=4u  l=1.255u  b=0
XR263  N262  N263  VSS  rppd  w=4u  l=1.255u  b=0
XR264  N263  N264  VSS  rppd  w=4u  l=1.255u  b=0
XR265  N264  N265  VSS  rppd  w=4u  l=1.255u  b=0
XR266  N265  N266  VSS  rppd  w=4u  l=1.255u  b=0
XR267  N266  N267  VSS  rppd  w=4u  l=1.255u  b=0
XR268  N267  N268  VSS  rppd  w=4u  l=1.255u  b=0
XR269  N268  N269  VSS  rppd  w=4u  l=1.255u  b=0
XR270  N269  N270  VSS  rppd  w=4u  l=1.255u  b=0
XR271  N270  N271  VSS  rppd  w=4u  l=1.255u  b=0
XR272  N271  N272  VSS  rppd  w=4u  l=1.255u  b=0
XR273  N272  N273  VSS  rppd  w=4u  l=1.255u  b=0
XR274  N273  N274  VSS  rppd  w=4u  l=1.255u  b=0
XR275  N274  N275  VSS  rppd  w=4u  l=1.255u  b=0
XR276  N275  N276  VSS  rppd  w=4u  l=1.255u  b=0
XR277  N276  N277  VSS  rppd  w=4u  l=1.255u  b=0
XR278  N277  N278  VSS  rppd  w=4u  l=1.255u  b=0
XR279  N278  N279  VSS  rppd  w=4u  l=1.255u  b=0
XR280  N279  N280  VSS  rppd  w=4u  l=1.255u  b=0
XR281  N280  N281  VSS  rppd  w=4u  l=1.255u  b=0
XR282  N281  N282  VSS  rppd  w=4u  l=1.255u  b=0
XR283  N282  N283  VSS  rppd  w=4u  l=1.255u  b=0
XR284  N283  N284  VSS  rppd  w=4u  l=1.255u  b=0
XR285  N284  N285  VSS  rppd  w=4u  l=1.255u  b=0
XR286  N285  N286  VSS  rppd  w=4u  l=1.255u  b=0
XR287  N286  N287  VSS  rppd  w=4u  l=1.255u  b=0
XR288  N287  N288  VSS  rppd  w=4u  l=1.255u  b=0
XR289  N288  N289  VSS  rppd  w=4u  l=1.255u  b=0
XR290  N289  N290  VSS  rppd  w=4u  l=1.255u  b=0
XR291  N290  N291  VSS  rppd  w=4u  l=1.255u  b=0
XR292  N291  N292  VSS  rppd  w=4u  l=1.255u  b=0
XR293  N292  N293  VSS  rppd  w=4u  l=1.255u  b=0
XR294  N293  N294  VSS  rppd  w=4u  l=1.255u  b=0
XR295  N294  N295  VSS  rppd  w=4u  l=1.255u  b=0
XR296  N295  N296  VSS  rppd  w=4u  l=1.255u  b=0
XR297  N296  N297  VSS  rppd  w=4u  l=1.255u  b=0
XR298  N297  N298  VSS  rppd  w=4u  l=1.255u  b=0
XR299  N298  N299  VSS  rppd  w=4u  l=1.255u  b=0
XR300  N299  N300  VSS  rppd  w=4u  l=1.255u  b=0
XR301  N300  N301  VSS  rppd  w=4u  l=1.255u  b=0
XR302  N301  N302  VSS  rppd  w=4u  l=1.255u  b=0
XR303  N302  N303  VSS  rppd  w=4u  l=1.255u  b=0
XR304  N303  N304  VSS  rppd  w=4u  l=1.255u  b=0
XR305  N304  N305  VSS  rppd  w=4u  l=1.255u  b=0
XR306  N305  N306  VSS  rppd  w=4u  l=1.255u  b=0
XR307  N306  N307  VSS  rppd  w=4u  l=1.255u  b=0
XR308  N307  N308  VSS  rppd  w=4u  l=1.255u  b=0
XR309  N308  N309  VSS  rppd  w=4u  l=1.255u  b=0
XR310  N309  N310  VSS  rppd  w=4u  l=1.255u  b=0
XR311  N310  N311  VSS  rppd  w=4u  l=1.255u  b=0
XR312  N311  N312  VSS  rppd  w=4u  l=1.255u  b=0
XR313  N312  N313  VSS  rppd  w=4u  l=1.255u  b=0
XR314  N313  N314  VSS  rppd  w=4u  l=1.255u  b=0
XR315  N314  N315  VSS  rppd  w=4u  l=1.255u  b=0
XR316  N315  N316  VSS  rppd  w=4u  l=1.255u  b=0
XR317  N316  N317  VSS  rppd  w=4u  l=1.255u  b=0
XR318  N317  N318  VSS  rppd  w=4u  l=1.255u  b=0
XR319  N318  N319  VSS  rppd  w=4u  l=1.255u  b=0
XR320  N319  N320  VSS  rppd  w=4u  l=1.255u  b=0
XR321  N320  N321  VSS  rppd  w=4u  l=1.255u  b=0
XR322  N321  N322  VSS  rppd  w=4u  l=1.255u  b=0
XR323  N322  N323  VSS  rppd  w=4u  l=1.255u  b=0
XR324  N323  N324  VSS  rppd  w=4u  l=1.255u  b=0
XR325  N324  N325  VSS  rppd  w=4u  l=1.255u  b=0
XR326  N325  N326  VSS  rppd  w=4u  l=1.255u  b=0
XR327  N326  N327  VSS  rppd  w=4u  l=1.255u  b=0
XR328  N327  N328  VSS  rppd  w=4u  l=1.255u  b=0
XR329  N328  N329  VSS  rppd  w=4u  l=1.255u  b=0
XR330  N329  N330  VSS  rppd  w=4u  l=1.255u  b=0
XR331  N330  N331  VSS  rppd  w=4u  l=1.255u  b=0
XR332  N331  N332  VSS  rppd  w=4u  l=1.255u  b=0
XR333  N332  N333  VSS  rppd  w=4u  l=1.255u  b=0
XR334  N333  N334  VSS  rppd  w=4u  l=1.255u  b=0
XR335  N334  N335  VSS  rppd  w=4u  l=1.255u  b=0
XR336  N335  N336  VSS  rppd  w=4u  l=1.255u  b=0
XR337  N336  N337  VSS  rppd  w=4u  l=1.255u  b=0
XR338  N337  N338  VSS  rppd  w=4u  l=1.255u  b=0
XR339  N338  N339  VSS  rppd  w=4u  l=1.255u  b=0
XR340  N339  N340  VSS  rppd  w=4u  l=1.255u  b=0
XR341  N340  N341  VSS  rppd  w=4u  l=1.255u  b=0
XR342  N341  N342  VSS  rppd  w=4u  l=1.255u  b=0
XR343  N342  N343  VSS  rppd  w=4u  l=1.255u  b=0
XR344  N343  N344  VSS  rppd  w=4u  l=1.255u  b=0
XR345  N344  N345  VSS  rppd  w=4u  l=1.255u  b=0
XR346  N345  N346  VSS  rppd  w=4u  l=1.255u  b=0
XR347  N346  N347  VSS  rppd  w=4u  l=1.255u  b=0
XR348  N347  N348  VSS  rppd  w=4u  l=1.255u  b=0
XR349  N348  N349  VSS  rppd  w=4u  l=1.255u  b=0
XR350  N349  N350  VSS  rppd  w=4u  l=1.255u  b=0
XR351  N350  N351  VSS  rppd  w=4u  l=1.255u  b=0
XR352  N351  N352  VSS  rppd  w=4u  l=1.255u  b=0
XR353  N352  N353  VSS  rppd  w=4u  l=1.255u  b=0
XR354  N353  N354  VSS  rppd  w=4u  l=1.255u  b=0
XR355  N354  N355  VSS  rppd  w=4u  l=1.255u  b=0
XR356  N355  N356  VSS  rppd  w=4u  l=1.255u  b=0
XR357  N356  N357  VSS  rppd  w=4u  l=1.255u  b=0
XR358  N357  N358  VSS  rppd  w=4u  l=1.255u  b=0
XR359  N358  N359  VSS  rppd  w=4u  l=1.255u  b=0
XR360  N359  N360  VSS  rppd  w=4u  l=1.255u  b=0
XR361  N360  N361  VSS  rppd  w=4u  l=1.255u  b=0
XR362  N361  N362  VSS  rppd  w=4u  l=1.255u  b=0
XR363  N362  N363  VSS  rppd  w=4u  l=1.255u  b=0
XR364  N363  N364  VSS  rppd  w=4u  l=1.255u  b=0
XR365  N364  N365  VSS  rppd  w=4u  l=1.255u  b=0
XR366  N365  N366  VSS  rppd  w=4u  l=1.255u  b=0
XR367  N366  N367  VSS  rppd  w=4u  l=1.255u  b=0
XR368  N367  N368  VSS  rppd  w=4u  l=1.255u  b=0
XR369  N368  N369  VSS  rppd  w=4u  l=1.255u  b=0
XR370  N369  N370  VSS  rppd  w=4u  l=1.255u  b=0
XR371  N370  N371  VSS  rppd  w=4u  l=1.255u  b=0
XR372  N371  N372  VSS  rppd  w=4u  l=1.255u  b=0
XR373  N372  N373  VSS  rppd  w=4u  l=1.255u  b=0
XR374  N373  N374  VSS  rppd  w=4u  l=1.255u  b=0
XR375  N374  N375  VSS  rppd  w=4u  l=1.255u  b=0
XR376  N375  N376  VSS  rppd  w=4u  l=1.255u  b=0
XR377  N376  N377  VSS  rppd  w=4u  l=1.255u  b=0
XR378  N377  N378  VSS  rppd  w=4u  l=1.255u  b=0
XR379  N378  N379  VSS  rppd  w=4u  l=1.255u  b=0
XR380  N379  N380  VSS  rppd  w=4u  l=1.255u  b=0
XR381  N380  N381  VSS  rppd  w=4u  l=1.255u  b=0
XR382  N381  N382  VSS  rppd  w=4u  l=1.255u  b=0
XR383  N382  N383  VSS  rppd  w=4u  l=1.255u  b=0
XR384  N383  N384  VSS  rppd  w=4u  l=1.255u  b=0
XR385  N384  N385  VSS  rppd  w=4u  l=1.255u  b=0
XR386  N385  N386  VSS  rppd  w=4u  l=1.255u  b=0
XR387  N386  N387  VSS  rppd  w=4u  l=1.255u  b=0
XR388  N387  N388  VSS  rppd  w=4u  l=1.255u  b=0
XR389  N388  N389  VSS  rppd  w=4u  l=1.255u  b=0
XR390  N389  N390  VSS  rppd  w=4u  l=1.255u  b=0
XR391  N390  N391  VSS  rppd  w=4u  l=1.255u  b=0
XR392  N391  N392  VSS  rppd  w=4u  l=1.255u  b=0
XR393  N392  N393  VSS  rppd  w=4u  l=1.255u  b=0
XR394  N393  N394  VSS  rppd  w=4u  l=1.255u  b=0
XR395  N394  N395  VSS  rppd  w=4u  l=1.255u  b=0
XR396  N395  N396  VSS  rppd  w=4u  l=1.255u  b=0
XR397  N396  N397  VSS  rppd  w=4u  l=1.255u  b=0
XR398  N397  N398  VSS  rppd  w=4u  l=1.255u  b=0
XR399  N398  N399  VSS  rppd  w=4u  l=1.255u  b=0
XR400  N399  N400  VSS  rppd  w=4u  l=1.255u  b=0
XR401  N400  N401  VSS  rppd  w=4u  l=1.255u  b=0
XR402  N401  N402  VSS  rppd  w=4u  l=1.255u  b=0
XR403  N402  N403  VSS  rppd  w=4u  l=1.255u  b=0
XR404  N403  OUT   VSS  rppd  w=4u  l=1.255u  b=0

* ---- estimated wire loads ---------------------------------------------------
CWINN  INN  VSS  30f    ; tap bus to the op-amp input
CWT0   T0    VSS  5f
CWT1   T1    VSS  5f
CWT2   T2    VSS  5f
CWT3   T3    VSS  5f
CWT4   T4    VSS  5f
CWT5   T5    VSS  5f
CWT6   T6    VSS  5f
CWT7   T7    VSS  5f

.ends pga_fb
