# IHP SG13G2 kit setup for the leaf cells

# The kit rc builds its model and menu paths from env(PDK); a shell left set up
# for another kit (PDK=sky130A) makes it source files that do not exist.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
