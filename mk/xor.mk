# Issues 8 and 23: no cell of ours is a copy of a kit cell, in any row orientation at any offset
# (tests/checks/xor.sh; build/venv from mk/library.mk).
CHECKS += xor-kit $(addprefix xor-damage-,same moved mirror flip rot180 devices dbu) xor-case
