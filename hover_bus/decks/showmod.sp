* hover-bus showmod @label@
@models@
.temp @temp@
vtie tie 0 0
@instances@
.control
op
@queries@
echo "showmod end"
.endc
.end
