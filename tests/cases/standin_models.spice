* stand-in model library, with the corners' sections and no models
.lib tt
.endl tt

.lib ss
.endl ss

.lib ff
.endl ff

.lib sf
.endl sf

.lib fs
.endl fs
