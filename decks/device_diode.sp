gipicap device diode {{device}}
* Diode mode: the drain is swept from its source rail, and egate holds the gate at the
* drain voltage so that i(vdrain) carries the drain current alone.
.lib {{models}} {{section}}
.temp {{temperature}}

vsource s 0 {{rail}}
vbody b s 0
vdrain d s 0
egate g s d s 1
{{instance}}

.control
set noaskquit
dc vdrain 0 {{v_stop}} {{v_step}}
let drive = abs(v(d) - v(s))
let current = abs(i(vdrain))
* $& cannot take an index, so each point is copied to a scalar first
let n = 0
while n < length(drive)
  let v_point = drive[n]
  let i_point = current[n]
  echo "gipicap diode v=$&v_point i=$&i_point"
  let n = n + 1
end
.endc
.end
