# {{ name }}: {{ driver }} driving {{ length_um }} um of {{ layer }} into {{ receiver }}
drc off
snap internal
cellname create {{ name }}
load {{ name }} -silent

# REPEATERS
box {{ drv_origin[0] }}um {{ drv_origin[1] }}um {{ drv_origin[0] }}um {{ drv_origin[1] }}um
getcell {{ driver }}
identify drv
box {{ rcv_origin[0] }}um {{ rcv_origin[1] }}um {{ rcv_origin[0] }}um {{ rcv_origin[1] }}um
getcell {{ receiver }}
identify rcv

# VIA STACKS
{% for box in stack_boxes %}box {{ box.x1 }}um {{ box.y1 }}um {{ box.x2 }}um {{ box.y2 }}um
paint {{ box.type }}
{% endfor %}
# RUN
{% for box in run_boxes %}box {{ box.x1 }}um {{ box.y1 }}um {{ box.x2 }}um {{ box.y2 }}um
paint {{ box.type }}
{% endfor %}
# Each run label becomes a node of extresist, which otherwise leaves a straight run as one resistor.
# The first label is a port because extresist only resolves nets that hold one.
{% for label in labels %}box {{ label.x1 }}um {{ label.y1 }}um {{ label.x2 }}um {{ label.y2 }}um
label {{ label.name }} c {{ label.type }}
{% if loop.first %}port make
{% endif %}{% endfor %}
save {{ name }}

# EXTRACTION
# The kit's cells are extracted too; extract path keeps their .ext files out of the kit.
extract path .
extract style ngspice()
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist simplify off
extresist all
quit -noprompt
