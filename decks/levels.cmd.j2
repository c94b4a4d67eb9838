alter @vpwr[dc]={{ vdd | exact }}
{% for source, level in held %}alter @{{ source }}[pwl]=[ 0 {{ level | exact }} 1 {{ level | exact }} ]
{% endfor %}