# ------------------------------------------------------------------------------
# clock.mk  clock of the mac8 pair
# ------------------------------------------------------------------------------

# The kit-only search run at 3.00 ns reached 3.5732 ns; plus 10 % is 3.94 ns.
export BLOCK_CLOCK_NS  = 3.94
export BLOCK_CLOCK_RUN = kit
