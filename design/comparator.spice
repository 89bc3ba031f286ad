* ============================================================================
* comparator.spice  Trip and release comparators on the V_Q replica
* ============================================================================

* ============================================================================
* Comparator
* ============================================================================

.subckt comparator OUT VQ_REP SAT IB_CMP VDD VSS FAST

* ----------------------------------------------------------------------------
* Bias, 2 uA units
* ----------------------------------------------------------------------------
xmpb   IB_CMP IB_CMP VDD  VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA reference diode
xmpn   NB    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA
xmnb   NB    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; NMOS unit reference

* ----------------------------------------------------------------------------
* Replica buffer
* ----------------------------------------------------------------------------
* An NMOS pair near 2 V and a PMOS common-source output keep every device
* saturated at 3.0 V and -20 C, where a follower would need its gate at 3.2 V.
xmbt   BT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA tail
xmb1   BA    VQB   BT     VSS  sg13_hv_nmos w=8u l=8u    ; feedback input, 64 um2 for 2 mV offset
xmb2   BG    VQ_REP BT    VSS  sg13_hv_nmos w=8u l=8u    ; replica input
xmb3   BA    BA    VDD    VDD  sg13_hv_pmos w=4u l=8u    ; mirror, long for match
xmb4   BG    BA    VDD    VDD  sg13_hv_pmos w=4u l=8u    ; mirror
xmbo   VQB   BG    VDD    VDD  sg13_hv_pmos w=8u l=1u    ; drives the ladder, wide for gm at 1 uA
xrz    BG    BZ    VSS    rhigh w=1u l=50u               ; 71 kohm nulling resistor, above 1/gm of xmbo
xcbc   BZ    VQB          cap_cmim w=26u l=26u           ; 1 pF Miller capacitor, 85 deg margin or more

* ----------------------------------------------------------------------------
* Release ladder, 66 units
* ----------------------------------------------------------------------------
* About 1.4 Mohm and 1.3 uA at tt, 66 equal rhigh units (w=1u l=15u), each
* 1.5 % of the replica. The release taps are L02 (3.0 %) and, in FAST, L03.
xr01   VQB   L01   VSS    rhigh w=1u l=15u
xr02   L01   L02   VSS    rhigh w=1u l=15u
xr03   L02   L03   VSS    rhigh w=1u l=15u
xr04   L03   L04   VSS    rhigh w=1u l=15u
xr05   L04   L05   VSS    rhigh w=1u l=15u
xr06   L05   L06   VSS    rhigh w=1u l=15u
xr07   L06   L07   VSS    rhigh w=1u l=15u
xr08   L07   L08   VSS    rhigh w=1u l=15u
xr09   L08   L09   VSS    rhigh w=1u l=15u
xr10   L09   L10   VSS    rhigh w=1u l=15u
xr11   L10   L11   VSS    rhigh w=1u l=15u
xr12   L11   L12   VSS    rhigh w=1u l=15u
xr13   L12   L13   VSS    rhigh w=1u l=15u
xr14   L13   L14   VSS    rhigh w=1u l=15u
xr15   L14   L15   VSS    rhigh w=1u l=15u
xr16   L15   L16   VSS    rhigh w=1u l=15u
xr17   L16   L17   VSS    rhigh w=1u l=15u
xr18   L17   L18   VSS    rhigh w=1u l=15u
xr19   L18   L19   VSS    rhigh w=1u l=15u
xr20   L19   L20   VSS    rhigh w=1u l=15u
xr21   L20   L21   VSS    rhigh w=1u l=15u
xr22   L21   L22   VSS    rhigh w=1u l=15u
xr23   L22   L23   VSS    rhigh w=1u l=15u
xr24   L23   L24   VSS    rhigh w=1u l=15u
xr25   L24   L25   VSS    rhigh w=1u l=15u
xr26   L25   L26   VSS    rhigh w=1u l=15u
xr27   L26   L27   VSS    rhigh w=1u l=15u
xr28   L27   L28   VSS    rhigh w=1u l=15u
xr29   L28   L29   VSS    rhigh w=1u l=15u
xr30   L29   L30   VSS    rhigh w=1u l=15u
xr31   L30   L31   VSS    rhigh w=1u l=15u
xr32   L31   L32   VSS    rhigh w=1u l=15u
xr33   L32   L33   VSS    rhigh w=1u l=15u
xr34   L33   L34   VSS    rhigh w=1u l=15u
xr35   L34   L35   VSS    rhigh w=1u l=15u
xr36   L35   L36   VSS    rhigh w=1u l=15u
xr37   L36   L37   VSS    rhigh w=1u l=15u
xr38   L37   L38   VSS    rhigh w=1u l=15u
xr39   L38   L39   VSS    rhigh w=1u l=15u
xr40   L39   L40   VSS    rhigh w=1u l=15u
xr41   L40   L41   VSS    rhigh w=1u l=15u
xr42   L41   L42   VSS    rhigh w=1u l=15u
xr43   L42   L43   VSS    rhigh w=1u l=15u
xr44   L43   L44   VSS    rhigh w=1u l=15u
xr45   L44   L45   VSS    rhigh w=1u l=15u
xr46   L45   L46   VSS    rhigh w=1u l=15u
xr47   L46   L47   VSS    rhigh w=1u l=15u
xr48   L47   L48   VSS    rhigh w=1u l=15u
xr49   L48   L49   VSS    rhigh w=1u l=15u
xr50   L49   L50   VSS    rhigh w=1u l=15u
xr51   L50   L51   VSS    rhigh w=1u l=15u
xr52   L51   L52   VSS    rhigh w=1u l=15u
xr53   L52   L53   VSS    rhigh w=1u l=15u
xr54   L53   L54   VSS    rhigh w=1u l=15u
xr55   L54   L55   VSS    rhigh w=1u l=15u
xr56   L55   L56   VSS    rhigh w=1u l=15u
xr57   L56   L57   VSS    rhigh w=1u l=15u
xr58   L57   L58   VSS    rhigh w=1u l=15u
xr59   L58   L59   VSS    rhigh w=1u l=15u
xr60   L59   L60   VSS    rhigh w=1u l=15u
xr61   L60   L61   VSS    rhigh w=1u l=15u
xr62   L61   L62   VSS    rhigh w=1u l=15u
xr63   L62   L63   VSS    rhigh w=1u l=15u
xr64   L63   L64   VSS    rhigh w=1u l=15u
xr65   L64   L65   VSS    rhigh w=1u l=15u
xr66   L65   VSS   VSS    rhigh w=1u l=15u

* ----------------------------------------------------------------------------
* Trip threshold
* ----------------------------------------------------------------------------
* The trip charge is C_F (V_Q - VTRIP). C_F moves by +-10 % and V_Q by +-6 %,
* together, so a tap of V_Q alone spans a ratio of 1.38 against the 1.33 of
* the 1.2 to 1.6 pC window. VTRIP is therefore a tap of V_Q pulled down by a
* current that grows with VDD (3.6 V where C_F is low, 3.0 V where it is
* high):
*   V_Q - VTRIP = (2/5) V_Q + (2*3/5)/5 (VDD - V_GS(xmtd))
*               = 0.40 V_Q + 0.24 (VDD - V_GS)
* Every resistor here is one 544 kohm rhigh unit (w=1u l=400u), so both
* coefficients are ratios of unit counts. At ff_cold VTRIP sits 0.41 V above
* VSS, 54 mV above the output floor (0.36 V), so OUT still crosses it before
* the CSP saturates: the output swing holds 1.34 pC there, the trip is 1.30 pC.
xtu1   VQB   TU1   VSS    rhigh w=1u l=400u              ; upper arm, 2 units
xtu2   TU1   VTRIP VSS    rhigh w=1u l=400u
xtd1   VTRIP TD1   VSS    rhigh w=1u l=400u              ; lower arm, 3 units
xtd2   TD1   TD2   VSS    rhigh w=1u l=400u
xtd3   TD2   VSS   VSS    rhigh w=1u l=400u
xtx1   VDD   TX1   VSS    rhigh w=1u l=400u              ; supply arm, 5 units, about 0.9 uA
xtx2   TX1   TX2   VSS    rhigh w=1u l=400u
xtx3   TX2   TX3   VSS    rhigh w=1u l=400u
xtx4   TX3   TX4   VSS    rhigh w=1u l=400u
xtx5   TX4   TD    VSS    rhigh w=1u l=400u
xmtd   TD    TD    VSS    VSS  sg13_hv_nmos w=4u l=4u    ; diode of the supply arm, 16 um2
xmts   VTRIP TD    VSS    VSS  sg13_hv_nmos w=4u l=4u    ; equal unit, sinks the same current from VTRIP
xctrip VTRIP VSS          cap_cmim w=18u l=18u           ; 0.5 pF holds the trip tap against the pair's kick
* ----------------------------------------------------------------------------
* Trip comparator, PMOS input near 0.7 V
* ----------------------------------------------------------------------------
xmtt   TT    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA tail
xmt1   TA    OUT   TT     TT   sg13_hv_pmos w=5u l=2u    ; sees the CSP output, 10 um2 for offset
xmt2   TB    VTRIP TT     TT   sg13_hv_pmos w=5u l=2u    ; threshold side
xmt3   TA    TA    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; mirror
xmt4   TB    TA    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; mirror, TB falls as OUT drops below VTRIP
xmt5   TRIP  TB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; gain stage
xmt6   TRIP  IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA load

* ----------------------------------------------------------------------------
* Release comparator, NMOS input near 2 V
* ----------------------------------------------------------------------------
* The release tap is L02, two units (3.0 %) under the replica. OUT still rises
* by about that much after it crosses the tap: about 2 V/us over the 16 ns
* from the crossing to the sink being off, and over the CSP's own lag of
* about 20 ns. The tap also absorbs the offset between the replica and the
* CSP's level shift. To retune the landing, move this one tap (about 29 mV a unit).
* In FAST, OUT rises twice as fast at the release and the tap moves to L03,
* 87 mV under the replica. L04 would land about 35 mV low at ss_cold.
xmrt1  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 6 uA tail in three units, sets the speed
xmrt2  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; unit
xmrt3  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; unit
xmr1   RA    RTAP  RT     VSS  sg13_hv_nmos w=14u l=1.4u ; release tap, 20 um2 for 3 mV offset
xmrd   RTAP  FAST  L02    VDD  sg13_hv_pmos w=2u l=0.4u  ; default tap
xmrf   RTAP  FASTB L03    VDD  sg13_hv_pmos w=2u l=0.4u  ; FAST tap
xmfn   FASTB FAST  VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; local inverter
xmfp   FASTB FAST  VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; local inverter
xmr2   RB    OUT   RT     VSS  sg13_hv_nmos w=14u l=1.4u ; sees the CSP output
xmr3   RA    RA    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror, small to keep RA fast
xmr4   RB    RA    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror, RB falls as OUT passes the tap
xmr5   REL   RB    VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; turns on hard at the release
xmr6   REL   NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA load

* ----------------------------------------------------------------------------
* Set-reset latch and output
* ----------------------------------------------------------------------------
* NOR1: Q = not (REL or QB); NOR2: QB = not (TRIP or Q)
xml1   Q     REL   VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR1
xml2   Q     QB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR1
xml3   Q1    REL   VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR1
xml4   Q     QB    Q1     VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR1
xml5   QB    TRIP  VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR2
xml6   QB    Q     VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR2
xml7   QB1   TRIP  VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR2
xml8   QB    Q     QB1    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR2
xmo1   SAT   QB    VSS    VSS  sg13_hv_nmos w=2u l=0.45u ; output buffer
xmo2   SAT   QB    VDD    VDD  sg13_hv_pmos w=4u l=0.4u  ; output buffer

.ends comparator
