# Temperature ends

The locked corners run ss only at 125 C and ff only at -40 C. The CTLE's tail is lowest at ss
and -40 C, its peaking lowest at ff and 125 C, and the DAC's step leaves its planned range where
the rppd corner and the temperature add rather than cancel, so `make temperature-ends` runs the
model bench and the lane bench at the other end of each: ss at 1.14 V and -40 C, and ff at 1.26 V
and 125 C, both with the locked corner's res, cap and hbt models. The rows below are judged by
`signoff sim` against the specification's limits as at any corner; these runs are not part of
the sign-off.

<!-- results temperature-ends begin -->
<!-- results temperature-ends end -->
