gipicap {{cell}} {{arc}} {{corner}} side state {{state}}
{{provenance}}
* windows 3
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.param vdd={{vdd}} {{params}}
vinput {{related}} 0 pwl(0 0 {tw} {vdd})
{{sources}}
{{instance}}
cload {{out}} 0 {cload}
.control
{{points}}
.endc
.end
