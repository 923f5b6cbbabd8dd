* The dead-output guard of every bmref bench, loaded by [spice] include in signoff/bmref.toml: an output that carries
* less than this current in magnitude prints its figure as a failure (architecture section 10, review R18).
.param dead_ua = 1
.csparam dead_ua = {dead_ua}
