# ------------------------------------------------------------------------------
# clock.mk  clock of the ripple8 pair
# ------------------------------------------------------------------------------

# The wadsum search run at 1.40 ns reached 1.7313 ns; plus 10 % is 1.91 ns.
export BLOCK_CLOCK_NS  = 1.91
export BLOCK_CLOCK_RUN = wadsum
