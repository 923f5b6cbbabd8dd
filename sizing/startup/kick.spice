* no start-up, and two ideal current sources that pull 5 uA from VBP and VCP to VSSU from 20 us to 60 us only, for
* the dips: they bring the core into its working state once, and what follows a dip is the core's own
IKA VBP VSSU pwl(0 0 20u 0 21u 5u 60u 5u 61u 0)
IKB VCP VSSU pwl(0 0 20u 0 21u 5u 60u 5u 61u 0)
