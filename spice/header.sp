* ==========================================================================
* header.sp  column supply header: diode, switch, tie and rail capacitor
* ==========================================================================

.subckt header vdd vss vcell hdr_b tie_b tie

* retention diode
* The column's own leakage (about 60 pA at tt 70 C) holds vcell near
* 0.55 V below vdd. A weaker diode buys under 2 % of retention share per
* halving and costs about 10 mV of half-selected read margin at sf 0 C.
xdiode vcell vcell vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restore switch
* High threshold so that its off current stays well under the diode's.
* 5 um restores the rail, its capacitor and both bitlines (about 260 fF)
* inside the access budget. At 4 um the wordline rose before the rail was
* within 50 mV of vdd at ss, 1.98 V, 0 C.
xswitch vcell hdr_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.0 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* tie to the other columns' rails, closed unless the column is selected
* A half-selected cell empties its floating bitline within about 0.2 ns;
* at close the four restored rails repay that charge through the tie line
* with no charge from vdd. Standard threshold, since its gate sits at 0 V
* against a rail as low as 1.05 V (sf, 1.62 V, 0 C). There the sixteen
* rails must meet within 5 mV before the next clock edge. In runs on the
* extracted column with the tie edited in its netlist they were 38 mV
* apart at 1 um, 8 mV at 2 um and 1.6 mV at 4 um. In retention it joins
* rails at one level and carries no current.
xtie   vcell tie_b tie vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* rail capacitor, a MOS gate on the rail
* A long burst to one select settles the tied rails at 4 Cr VDD / (4 Cr +
* 12 Cb). At fs, 1.98 V, 0 C, where the retention drop is smallest, that
* level meets the retention rail, and each fF of rail lifts it by about
* 1.4 mV. About 30 fF here keeps that corner at least 10 mV inside the
* half-selected sag budget for 0.1 pJ more restore energy. Source, drain
* and body on vss, so it adds no junction to the rail.
xcap   vss vcell vss vss sky130_fd_pr__nfet_01v8 w=3.00 l=1.20 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends header
