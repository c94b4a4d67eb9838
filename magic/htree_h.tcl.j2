# {{ name }}: one H of {{ layer }}, arms of {{ arm_um }} um, {{ width }} um wide
drc off
snap internal
cellname create {{ name }}
load {{ name }} -silent

# BARS
{% for box in boxes %}box {{ box.x1 }}um {{ box.y1 }}um {{ box.x2 }}um {{ box.y2 }}um
paint {{ box.type }}
{% endfor %}
# Each label becomes a node of extresist. The driver's label is a port because extresist only resolves
# nets that hold one.
{% for label in labels %}box {{ label.x1 }}um {{ label.y1 }}um {{ label.x2 }}um {{ label.y2 }}um
label {{ label.name }} c {{ label.type }}
{% if loop.first %}port make
{% endif %}{% endfor %}
save {{ name }}

# EXTRACTION
extract path .
extract style ngspice()
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist simplify off
extresist all
quit -noprompt
