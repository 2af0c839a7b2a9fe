# rowbase Magic start-up

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# fix the GDS seed so that a rebuild writes the same file
catch {random seed 1}
