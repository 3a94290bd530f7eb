# placed and routed block
