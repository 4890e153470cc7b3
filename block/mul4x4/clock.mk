# ------------------------------------------------------------------------------
# clock.mk  clock of the mul4x4 pair
# ------------------------------------------------------------------------------

# The wadsum search run at 1.50 ns reached 1.7819 ns; plus 10 % is 1.97 ns.
export BLOCK_CLOCK_NS  = 1.97
export BLOCK_CLOCK_RUN = wadsum
