* ulx_cml_div2 -- CML master-slave static frequency divider by 2 (HAND-WRITTEN schematic, flat)
* Pins: VCC (0 V)  VEE (-3.3 V)  VBIAS (tail mirror base)  CK CKN (clock, ~1 Vbe below data level)  Q QN
* Master latch (prefix M) transparent on CK high, slave latch (prefix S) transparent on CK low.
* Slave output fed back inverted to master data: master D = QN, master DN = Q  -> Q toggles at f_CK/2.
* Device roles (sizes must match cells/ulx_cml_div2/params.tcl):
*   QMD1 QMD2 / QSD1 QSD2 : data (sampling) pairs, upper level       npn13G2 Nx=1
*   QMH1 QMH2 / QSH1 QSH2 : cross-coupled hold pairs, upper level    npn13G2 Nx=1
*   QMC1 QMC2 / QSC1 QSC2 : clock pairs, lower level                 npn13G2 Nx=1
*   QMT / QST             : tail current sources (mirror via VBIAS)  npn13G2 Nx=1
*   RML1 RML2 / RSL1 RSL2 : rppd collector loads (~150 ohm)
*   REM / RES             : rppd tail emitter degeneration (~300 ohm)
* Internal nets: MQ MQN (master outputs), MSD MSH MT MTE, SSD SSH ST STE
* All npn13G2 substrate (4th terminal) to VEE.
.SUBCKT ulx_cml_div2 VCC VEE VBIAS CK CKN Q QN
* ---- master latch: D=QN DN=Q, clock CK
QMD1 MQN QN MSD VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMD2 MQ  Q  MSD VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMH1 MQN MQ  MSH VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMH2 MQ  MQN MSH VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMC1 MSD CK  MT VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMC2 MSH CKN MT VEE npn13G2 Nx=1 le=0.9u we=0.07u
QMT  MT VBIAS MTE VEE npn13G2 Nx=1 le=0.9u we=0.07u
RML1 VCC MQ  rppd w=2u l=0.89u
RML2 VCC MQN rppd w=2u l=0.89u
REM  MTE VEE rppd w=2u l=2.05u
* ---- slave latch: D=MQ DN=MQN, clock CKN (transparent on CK low)
QSD1 QN MQ  SSD VEE npn13G2 Nx=1 le=0.9u we=0.07u
QSD2 Q  MQN SSD VEE npn13G2 Nx=1 le=0.9u we=0.07u
QSH1 QN Q  SSH VEE npn13G2 Nx=1 le=0.9u we=0.07u
QSH2 Q  QN SSH VEE npn13G2 Nx=1 le=0.9u we=0.07u
QSC1 SSD CKN ST VEE npn13G2 Nx=1 le=0.9u we=0.07u
QSC2 SSH CK  ST VEE npn13G2 Nx=1 le=0.9u we=0.07u
QST  ST VBIAS STE VEE npn13G2 Nx=1 le=0.9u we=0.07u
RSL1 VCC Q  rppd w=2u l=0.89u
RSL2 VCC QN rppd w=2u l=0.89u
RES  STE VEE rppd w=2u l=2.05u
* PLACEHOLDER ptap1 guard ring (substrate tie to VEE) -- form to be confirmed, e.g.:
* DPTAP VEE VCC ptap1 A=..p P=..u
.ENDS ulx_cml_div2
