# Sourced by the study scripts. kit_models PROCESS PASSIVES prints the model lines of the kit's
# combined library for one process (tt, ss, ff) and one passives corner (typical, low, high).
kit_models() {
    local kit=$PDK_ROOT/sky130A/libs.tech/combined process=$1 passives=$2
    echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    echo ".include $kit/continuous/parameters_res_${passives/typical/nom}.spice"
    echo ".include $kit/continuous/parameters_cap_${passives/typical/nom}.spice"
    for file in models_global models_fet models_resistors models_capacitors; do
        echo ".include $kit/continuous/$file.spice"
    done
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/res_${passives}__cap_${passives}.spice"
    echo ".include $kit/rescap/res_${passives}__cap_${passives}__lin.spice"
}
