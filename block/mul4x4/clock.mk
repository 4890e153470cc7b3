# ------------------------------------------------------------------------------
# clock.mk  clock of the mul4x4 pair
# ------------------------------------------------------------------------------

# The wadsum search run at 1.50 ns reached 1.8153 ns; plus 10 % is 2.00 ns.
export BLOCK_CLOCK_NS  = 2.00
export BLOCK_CLOCK_RUN = wadsum
