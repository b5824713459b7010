* ============================================================================
* package.spice   Supply package and neighbour switching current
* ============================================================================

* ----------------------------------------------------------------------------
* Package
* ----------------------------------------------------------------------------

* The decap resonates with the two leads at 1.13 GHz. Its series resistance,
* the channel resistance of a thin-oxide MOS decap, damps that to a Q of
* about 4, so the rail settles within some 3 ns of a step of current.
.subckt package VDD_BOARD VSS_BOARD VDD_DIE VSS_DIE neighbour=1 ampl=6m start=0
.param lead   = 0.2n
.param rlead  = 50m
.param decap  = 50p
.param esr    = 0.6

Rvdd   VDD_BOARD VDDL     {rlead}
Lvdd   VDDL      VDD_DIE  {lead}
Rvss   VSS_BOARD VSSL     {rlead}
Lvss   VSSL      VSS_DIE  {lead}
Cdecap VDD_DIE   DECAP    {decap}
Resr   DECAP     VSS_DIE  {esr}

* ----------------------------------------------------------------------------
* Neighbour
* ----------------------------------------------------------------------------

* PRBS-7 from seed 0x2B at 1 GHz with 50 ps edges, 0 or ampl from die VDD to
* die VSS, starting at the time start. Its 127 ns outlast any lane run, after
* which the last level holds. With a steady lane current of 6 mA, an ampl of
* 6 mA puts 24 mVpp on the die rail (VDD_DIE - VSS_DIE) in any 3 ns window
* from 3 ns after its start (a run of the package alone, 2 ps steps); the
* lane's own current adds to that.
Gneighbour VDD_DIE VSS_DIE PATTERN VSS_DIE {neighbour*ampl}
Vpattern   PATTERN VSS_DIE pwl(
+ 0.00n 0 0.05n 1 5.00n 1 5.05n 0 11.00n 0 11.05n 1 12.00n 1 12.05n 0 17.00n 0
+ 17.05n 1 19.00n 1 19.05n 0 23.00n 0 23.05n 1 24.00n 1 24.05n 0 25.00n 0
+ 25.05n 1 26.00n 1 26.05n 0 29.00n 0 29.05n 1 33.00n 1 33.05n 0 35.00n 0
+ 35.05n 1 36.00n 1 36.05n 0 39.00n 0 39.05n 1 40.00n 1 40.05n 0 41.00n 0
+ 41.05n 1 43.00n 1 43.05n 0 45.00n 0 45.05n 1 48.00n 1 48.05n 0 49.00n 0
+ 49.05n 1 50.00n 1 50.05n 0 51.00n 0 51.05n 1 52.00n 1 52.05n 0 54.00n 0
+ 54.05n 1 59.00n 1 59.05n 0 60.00n 0 60.05n 1 61.00n 1 61.05n 0 65.00n 0
+ 65.05n 1 68.00n 1 68.05n 0 71.00n 0 71.05n 1 72.00n 1 72.05n 0 74.00n 0
+ 74.05n 1 75.00n 1 75.05n 0 77.00n 0 77.05n 1 79.00n 1 79.05n 0 80.00n 0
+ 80.05n 1 82.00n 1 82.05n 0 83.00n 0 83.05n 1 84.00n 1 84.05n 0 85.00n 0
+ 85.05n 1 87.00n 1 87.05n 0 88.00n 0 88.05n 1 92.00n 1 92.05n 0 93.00n 0
+ 93.05n 1 95.00n 1 95.05n 0 98.00n 0 98.05n 1 100.00n 1 100.05n 0 101.00n 0
+ 101.05n 1 102.00n 1 102.05n 0 104.00n 0 104.05n 1 105.00n 1 105.05n 0
+ 106.00n 0 106.05n 1 109.00n 1 109.05n 0 110.00n 0 110.05n 1 113.00n 1
+ 113.05n 0 115.00n 0 115.05n 1 117.00n 1 117.05n 0 119.00n 0 119.05n 1
+ 120.00n 1 120.05n 0 121.00n 0 121.05n 1 122.00n 1 122.05n 0 123.00n 0
+ 123.05n 1 124.00n 1 124.05n 0 125.00n 0 125.05n 1 ) td={start}
.ends
