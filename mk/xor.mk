# Issue 8: no cell of ours equals a kit cell (tests/checks/xor.sh; build/venv from mk/library.mk).
CHECKS += xor-kit xor-damage
