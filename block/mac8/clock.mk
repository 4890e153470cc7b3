# ------------------------------------------------------------------------------
# clock.mk  clock of the mac8 pair
# ------------------------------------------------------------------------------

# The kit-only search run at 3.00 ns reached 3.5381 ns; plus 10 % is 3.90 ns.
export BLOCK_CLOCK_NS  = 3.90
export BLOCK_CLOCK_RUN = kit
