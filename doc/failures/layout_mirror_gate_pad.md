# Switch gate pads under the Metal2 minimum area

The kit's generator draws an sg13_hv_nmos of w = 1 um and l = 0.6 um with a gate contact strip at each end whose Metal2 is 0.38 um by 0.29 um, 0.11 um² against the 0.144 um² of M2.d. KLayout's DRC flagged both strips of each of the twelve steering and dump switches in nmirror (24 errors), and then the twelve bottom strips once a via pad covered the top ones (signoff's drc check on a scratch configuration of the two mirror cells).

Each MOS cell of the mirror layout now gets a 0.3 um by 0.45 um Metal2 pad on both gate strips, which leaves the larger devices unchanged in effect. DRC of both mirror cells then passes with no errors.
