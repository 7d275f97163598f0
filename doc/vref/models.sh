# models of one sign-off corner, file by file as the kit's continuous library lists them (sourced)
# usage: models PROCESS RES CAP   (RES and CAP: nom, high or low)
models() {
    local process=$1 res=$2 cap=$3 rr=$2 cc=$3
    local lib=$PDK_ROOT/sky130A/libs.tech/combined
    [ "$res" = nom ] && rr=typical
    [ "$cap" = nom ] && cc=typical
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for file in continuous/parameters_fet_$process continuous/parameters_res_$res continuous/parameters_cap_$cap \
        continuous/models_global continuous/models_fet continuous/models_resistors continuous/models_capacitors \
        corners/$process rescap/res_${rr}__cap_${cc}; do
        echo ".include \"$lib/$file.spice\""
    done
}
