# Sourced (bash) by bin/vetrama, src/verify/*.sh, flow/scripts and tests/checks: the kit's name
# $PDK (default sky130A, also when set empty) and its folder $PDK_ROOT (default /opt/pdk), both
# exported. Any other kit than sky130A, or a PDK_ROOT that does not hold it, is refused with one
# line on stderr and `return 1`: callers do `source .../src/kit.sh || exit 1`.
# mk/kit.mk is the make twin.
export PDK=${PDK:-sky130A} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ "$PDK" != sky130A ]; then
    echo "vetrama: kit $PDK: not supported (vetrama's template is drawn for sky130A)" >&2
    return 1
fi
if [ ! -f "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" ]; then
    echo "vetrama: kit $PDK not found under PDK_ROOT=$PDK_ROOT" >&2
    return 1
fi
