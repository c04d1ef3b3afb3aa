* pin capacitance stand-in models
* The stand-in cells are plain capacitors, so the section loads no device models.
.lib tt
.endl tt
