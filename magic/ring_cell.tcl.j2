# {{ name }}: sky130_fd_sc_hd__nand2_1 and {{ ring.stages }} stages of {{ ring.chain }}{% if instances[1].cell != ring.chain %}, drawn as {{ instances[1].cell }},{% endif %} on {{ ring.stage_mm }} mm of {{ layer }} each
drc off
snap internal
cellname create {{ name }}
load {{ name }} -silent

# CELLS
{% for instance in instances %}box {{ instance.x }}um {{ instance.y }}um {{ instance.x }}um {{ instance.y }}um
getcell {{ instance.cell }}
identify {{ instance.name }}
{% endfor %}
# WIRES
{% for box in boxes %}box {{ box.x1 }}um {{ box.y1 }}um {{ box.x2 }}um {{ box.y2 }}um
paint {{ box.type }}
{% endfor %}
# Each run label becomes a node of extresist. Every net holds a port, because extresist only resolves
# nets that hold one.
{% for label in labels %}box {{ label.x1 }}um {{ label.y1 }}um {{ label.x2 }}um {{ label.y2 }}um
label {{ label.name }} c {{ label.type }}
{% if label.name in ports %}port make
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
