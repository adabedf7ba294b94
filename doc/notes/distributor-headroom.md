# Full-scale current lost at 3.0 V

At ss, 85 C and 3.0 V the biasgen replica drain reached 2.5 V, above the cascoded output compliance, and the V-to-I pair's sources left the standing-current sources too little headroom, so the full-scale current was 68 uA instead of 80 uA. The follower now sits in an isolated p-well with its body at its source, the pair is twice as wide, and the cascode bias diode is wider, which brings the full-scale current to 91 uA of a nominal 95 uA at ss_hot and 88 uA at ss_cold.
